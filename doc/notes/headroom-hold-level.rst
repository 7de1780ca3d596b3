Headroom bench hold level at the resistor corners
=================================================

The headroom bench held the integrator node at a fixed 0.25 V. At ss with low
resistance and capacitance, 1.62 V and 0 C, the PTAT current into the poly
reference resistor gives VTRIP of only 0.22 V, so the held node sat above the
trip, the comparator had decided, and its reference-side input device rested
in triode at -21 mV over Vdsat (make crossings, extracted core). Turning the
comparator's NMOS mirror to lvt devices moved it only to -19 mV, because the
node is set by the decided state and not by the mirror's Vgs. The bench now
holds the integrator 50 mV under VTRIP, which is where the integrator's
balance decides the threshold at every corner, and the least margin at that
crossing is 128 mV.
