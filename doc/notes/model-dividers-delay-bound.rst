Model stopped on the ss corner's ref125 delay
=============================================

With the preamp cml2cmos in the clock path, the model and lane benches at ss_1v14_125c stopped in training with the assertion "a delay lies outside half of its input clock's period" in ``dividers.sv``. The block runs had measured ref125 1115 ps after the reference, against a bound of 1000 ps. Every row of those two benches at ss gave no value in that CI run.

Cause
-----

The bound in the model was half of each divider's input period, which the replica-biased buffer had met by 11 ps at ss (989 ps). The preamp buffer is slower at ss, and the delay grew past it. The model applies each delay as a wait inside the block that the input edge wakes, so it only needs the delay to end before the next input edge, one whole period later.

Fix
---

The assertion holds each delay under its input clock's whole period (2000 ps for clk250 and ref125, 4000 ps for clk125). The model at ss then trained in 54.8 us with a horizontal eye of 0.356 UI (model bench, the CI run's ss parameter file).
