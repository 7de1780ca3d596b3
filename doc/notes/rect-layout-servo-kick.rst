Servo node kicked by READY
==========================

Once the class-AB stack followed the conveyor, the first idle step of the
threshold bench read 4.41 nA of RO current at tt against a settled 2.81 nA
(extracted rectifier and core, nominal devices). A copy of the deck that
wrote RO and SZ showed SZ rising by 10 mV when READY rose, and the servo then
took about 14 us to remove the step. SZ carried 1.9 fF to READY and 3.8 fF to
VINT through the neighbouring trunks, and READY put 14 fF on the servo
reference SR. Removing the first two from the extracted netlist took the
first step to 0.30 nA.

The trunk of SZ now runs beside VDD, and SR and SC have spare tracks beside
their buses. SZ no longer couples to READY or VINT, and SR carries 7.0 fF to
READY. The threshold bench then read 1.25 nA in the first step, under the
settled figure.

The trunk change belongs to the stack redesign of rect-layout-stack-well,
which was not kept.
