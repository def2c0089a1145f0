cml2cmos stops switching at 0.28 V and -40 C at ss
==================================================

The cml2cmos bench, driven like the ring (near sine waves at 0.28, 0.33 and 0.38 V of single-ended swing), switches at every swing at tt, ss and ff and at the crossed corners, except at ss_1v14_125c run at -40 C. There the 0.28 V buffer never switches and the 0.33 V buffer is 832 ps late. In the locked ring at that corner the nodes swing 350 to 356 mV, and the buffers' delays spread by 19 ps between nodes, which puts 15 to 17 ps of spacing error on clocks whose ring nodes are within 2 ps of an eighth of a period.

Cause
-----

The input inverters are biased at their trip point, where at ss, 1.14 V and -40 C they carry only a few microamperes. A slow sine input then takes most of a half period to pull their outputs through the next stage's threshold, so the delay grows steeply as the swing falls.

Fix
---

Each attempt was run with the cml2cmos bench at ss and -40 C, and the last one was adopted:

======================================================  ==============  =====================
Change                                                  0.33 V delay    delay, 0.28 to 0.38 V
======================================================  ==============  =====================
cross-coupled pair at 0.15 and 0.22 um                  790 ps          0.28 V does not switch
input inverters three times wider                       473 ps          70 ps
second stage and its dummy half as wide                 734 ps          243 ps
two-stage PMOS preamp ahead of the back end             548 ps          43 ps
======================================================  ==============  =====================

The wider input inverters fix the buffer, but their Miller capacitance loads every ring node with about 24 fF more at ss and 125 C (code 63 fell from 505 to 476 MHz) and by different amounts at other corners. With the fixed capacitor cut back to 124 fF the code stepped 1.290 % at ss and -40 C while spanning only 1.609 to 1 at ff and 125 C, and a larger or smaller unit would move one figure past its limit before the other came back inside. The two-stage preamp buffer described in the note on mismatch spacing also switches at every swing there, because its first pair works as a differential amplifier at any temperature instead of an inverter held at its trip point. It loads each ring node with 8.6 fF at ss and -40 C against 5.4 fF for the replica-biased buffer, and 8.4 fF against 11.5 fF at ff and 125 C (cml2cmos load at 0.34 V of swing, scratch deck). It was adopted for its mismatch, as that note describes, and at ss and -40 C it switches at 0.28 V with 548 ps of rising delay and 42.6 ps of spread between 0.28 and 0.38 V (bench cml2cmos, schematic).

The buffer keeps its sizes, and the crossed corner keeps its 0.28 V miss.
