Skin networks on every second section reflected near 5 GHz
==========================================================

With the skin networks on every second section of a 72-section ladder, ac sweeps of the channel alone from 10 MHz to 20 GHz showed the victim's transfer rising to -36 dB near 5 GHz, where a finer ladder is below -45 dB, and the near-end coupling peaking at -21 dB against -29 dB at 1 GHz. With 60 sections the same peaks sat near 4.5 GHz.

Cause
-----

The networks form a repeat of two sections. Where two sections are half a wavelength long their reflections add, and the near-end coupling, which no line loss damps, shows it most. The network's reactance falls short of the 1 GHz value that the series inductor was trimmed to, so at that frequency the skin section differed from its neighbour by about 13 ohm of reactance besides its resistance.

Fix
---

The ladder has 84 sections, which puts the repeat's frequency at 6.5 GHz, and the generator shares the internal inductance so that both kinds of section have the same reactance there. The victim's transfer then stays below -43 dB from 4 to 6 GHz, and the near-end coupling rises no more than 3 dB above its 1 GHz value up to 5.5 GHz.
