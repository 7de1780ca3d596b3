fritone_gm block bench
* ----------------------------------------------------------------------
* gm_block.sp  transconductance, flatness and headroom of fritone_gm
* ----------------------------------------------------------------------

.include ../spice/fritone_gm.spice

VDD      vdd    0  {vdd}
Bib      ib     0  I = 100n*(temper+273.15)/300.15

* envelope detector stand-in, 0.3 V common mode through 50 kOhm per side
Vcm      cm     0  0.3
Vdp      srcp   cm  dc 0  ac  0.5  sin(0  5m 500k)
Vdn      srcn   cm  dc 0  ac -0.5  sin(0 -5m 500k)
Rsp      srcp   inp  50k
Rsn      srcn   inn  50k

* biquad T nodes held as ammeters
Vtp      tp     0  0.52
Vtn      tn     0  0.52

X1       vdd  0  inp  inn  tp  tn  ib  fritone_gm

* copies with T at the ends of its range, for headroom
VDD2     vdd2   0  {vdd}
Bib2     ib2    0  I = 100n*(temper+273.15)/300.15
Vtp2     tp2    0  0.45
Vtn2     tn2    0  0.45
X2       vdd2  0  inp  inn  tp2  tn2  ib2  fritone_gm
VDD3     vdd3   0  {vdd}
Bib3     ib3    0  I = 100n*(temper+273.15)/300.15
Vtp3     tp3    0  0.6
Vtn3     tn3    0  0.6
X3       vdd3  0  inp  inn  tp3  tn3  ib3  fritone_gm

.control
op
let itp = i(Vtp)*1e6
let itn = i(Vtn)*1e6
let idd = -i(VDD)*1e6
let vsrc = v(x1.src_p)
echo "itp_dc_ua = $&itp"
echo "itn_dc_ua = $&itn"
echo "idd_ua = $&idd"
echo "source_v = $&vsrc"
let gmpair = @m.x1.xinp.msky130_fd_pr__pfet_01v8[gm]/abs(@m.x1.xinp.msky130_fd_pr__pfet_01v8[id])
echo "pair_gm_over_id = $&gmpair"

* headroom with T at both ends of its range
let hmin = 10
foreach dev m.x2.xtailp.msky130_fd_pr__pfet_01v8 m.x2.xtailn.msky130_fd_pr__pfet_01v8 m.x2.xinp.msky130_fd_pr__pfet_01v8 m.x2.xinn.msky130_fd_pr__pfet_01v8 m.x3.xtailp.msky130_fd_pr__pfet_01v8 m.x3.xtailn.msky130_fd_pr__pfet_01v8 m.x3.xinp.msky130_fd_pr__pfet_01v8 m.x3.xinn.msky130_fd_pr__pfet_01v8
  let h = abs(@{$dev}[vds]) - abs(@{$dev}[vdsat])
  echo "headroom $dev = $&h"
  if h < hmin
    let hmin = h
  end
end
echo "headroom_min_v = $&hmin"

* transconductance per side
ac dec 20 1k 10meg
let vd = v(inp) - v(inn)
let gp = real(i(Vtp)/vd)*1e6
let gn = real(i(Vtn)/vd)*1e6
let gmag = abs(i(Vtp)/vd)*1e6
meas ac gm_p_us find gp at=500k
meas ac gm_n_us find gn at=500k
meas ac g_low find gmag at=10k
meas ac g_1m find gmag at=1meg
let flat = 20*log10(g_1m/g_low)
echo "flat_1m_db = $&flat"

* second harmonic of the difference current, 10 mV peak tone
tran 2n 12u 4u 2n
let idiff = i(Vtp) - i(Vtn)
let w = 2*pi*500k
let c1 = idiff*cos(w*time)
let s1 = idiff*sin(w*time)
let c2 = idiff*cos(2*w*time)
let s2 = idiff*sin(2*w*time)
meas tran ic1 integ c1 from=4u to=12u
meas tran is1 integ s1 from=4u to=12u
meas tran ic2 integ c2 from=4u to=12u
meas tran is2 integ s2 from=4u to=12u
let a1 = sqrt(ic1^2 + is1^2)/4u
let a2 = sqrt(ic2^2 + is2^2)/4u
let hd2 = 20*log10(a2/a1)
let peak = a1*1e9
echo "tone_peak_na = $&peak"
echo "hd2_dbc = $&hd2"
.endc
.end
