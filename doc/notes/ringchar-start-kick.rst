Lock check failed at ss after a large start kick
================================================

ring_lock at ss_1v14_125c printed locked = 0 at both rotator codes, with 12 to 13 ps of phase drift over the last three cycles and 22 and 31 ps of spacing error, 24 ns after the start. A 60 ns scratch run at code 4 showed ck0 settled after 30 ns while ck4 still moved against it, from 983 ps after ck0 at 20 ns to 1000 ps at 58 ns.

Cause
-----

The run started the ring with an initial condition of 1.2 and 0.8 V on o0. In the operating point that holds this difference, the other three stages went to their limits, and each cml2cmos charged its input capacitors to that offset. The pseudo-resistors that bias the inputs then took some 30 ns at ss to bring them back, and until then each buffer's delay moved.

Fix
---

The ring starts from a 30 mV snapshot of its own oscillation on all four stages (o0 at full share, o1 at 0.7, o2 at zero, o3 at -0.7), close to its common mode. The same scratch run then settled every clock to within 3 ps of its final spacing 8 ns after the start.
