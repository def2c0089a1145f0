Channel
=======

The channel is the project's own board model of a line-card trace and connector, 0.5 m long, carrying the victim and two aggressors. Each signal is a differential pair made of two mirror ladders, one for the p side and one for the n side, with no coupling between them, so every side sees 50 ohm to ground and the pair 100 ohm. The victim's p ladder is coupled to the p ladders of both aggressors, and its n ladder to theirs, so a differential aggressor induces a purely differential disturbance. The near-end aggressor is launched beside the victim's receive end and the far-end aggressor beside the victim's transmitter. No compliance with any standard is claimed.

``channel/channel.sp`` holds one subcircuit, ``channel``, written by ``channel/rlgc.py``. Run ``python3 channel/rlgc.py`` after changing a value in the script. ``make channel`` writes the netlist into ``build/channel``, and the sign-off compares that with the committed one (a ``[[rebuilt]]`` entry of ``signoff/lane.toml``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - vtxp, vtxn
     - victim launch, driven by the transmitter through 50 ohm a side
   * - vrxp, vrxn
     - victim arrival, after the board's AC-coupling capacitors
   * - ntxp, ntxn
     - near-end aggressor launch, at the victim's receive end
   * - ftxp, ftxn
     - far-end aggressor launch, at the victim's transmit end

The victim ends in 100 nF a side, so the receiver's termination alone sets its input common mode. Each aggressor's other end is terminated inside the subcircuit by 50 ohm a side to ground. The subcircuit contains only resistors, inductors, capacitors and inductive couplings. LTRA, TXL and CPL are not used.

Line values
-----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Per metre
   * - inductance
     - 325 nH (33 nH of it internal at 1 GHz)
   * - capacitance
     - 130 pF
   * - impedance and delay
     - 50 ohm a side, 6.5 ns
   * - resistance
     - 25 ohm at DC, 280 ohm at 1 GHz
   * - dielectric loss tangent
     - 0.02 (16.3 mS at 1 GHz)
   * - mutual inductance to each aggressor
     - 24.6 nH (kL = 0.0758)
   * - mutual capacitance to each aggressor
     - 7.81 pF (kC = 0.0601)

The resistance follows sqrt(Rdc^2 + Rs^2 f / 1 GHz) with Rs = 279 ohm/m, so it rises with the square root of frequency above about 10 MHz. The sum of kL and kC sets the near-end coupling and their difference the far-end coupling. Inductive coupling is the larger, as on a microstrip. The coupled modes therefore travel at different speeds, which gives the victim's transfer a notch near 4.7 GHz.

Ladder
------

Each of the six lines has 84 sections of 5.95 mm (38.7 ps), 504 sections in all, with half a section's shunt elements at each end. A section is a series inductor and a shunt capacitor to ground.

Every second section also carries the skin-effect network, a DC resistor in series with three parallel R-L blocks whose corners are at 15 MHz, 200 MHz and 2 GHz. The block resistances are a least-squares fit, scaled to be exact at 1 GHz, and the network's resistance stays within 7 % of the target from 10 MHz to 5 GHz. Its internal inductance is taken from the series inductors, so the delay is 6.5 ns/m at 1 GHz.

Every second node carries the dielectric loss as two series R-C branches to ground with corners at 200 MHz and 3 GHz. Their conductance rises with frequency and is exact at 1 GHz. From 100 MHz to 5 GHz it stays within 11 % below and 17 % above a constant loss tangent. The branches' capacitance is taken from the node's own capacitor.

The skin networks repeat every 77 ps, and such a repeat reflects most at 6.5 GHz, where it is half a wavelength long. The generator shares the internal inductance between the two kinds of section so that both have the same reactance at that frequency. With this, the victim's transfer stays below -43 dB from 4 to 6 GHz and the near-end coupling rises no more than 3 dB above its 1 GHz value up to 5.5 GHz.

Coupling capacitors join the victim's nodes to each aggressor's nodes, and K elements couple the victim's series inductors to the aggressors'. The two aggressors are not coupled to each other. A coupling of 0 completes each set of three inductors, because ngspice otherwise warns on every section.

Figures at 1.0 GHz
------------------

``benches/channel.sp`` terminates every port in 50 ohm a side, launches one pair at a time from a 1 V differential open-circuit source, and refers the arrival at vrxp and vrxn to the 0.5 V incident wave, as mixed-mode S-parameters do. It reaches the netlist as ``.include $ROOT/channel/channel.sp``, which signoff expands in place. ``signoff sim signoff/lane.toml channel --corner tt_1v20_27c`` gave these figures from an ngspice ac run of the board netlist. No corner of the die bears on them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value (dB)
     - Limit of the specification (dB)
   * - loss_db, victim insertion loss (S21dd)
     - 14.29
     - at least 14
   * - next_db, near-end aggressor below its launch
     - 29.29
     - at most 30
   * - fext_db, far-end aggressor below its launch
     - 29.38
     - at most 30

.. image:: plots/channel.png

Pulse response
--------------

The victim's response to one 500 ps bit with 60 ps edges and unit incident height was simulated in transient (5 ps step) and compared with the inverse FFT of the same ladder's ac S21 (10 MHz steps to 20 GHz, with the 1 MHz value standing for DC). The two agree within 0.0003, or 0.1 % of the peak, and their peaks fall within 1 ps of each other. ``tests/test_channel.py`` repeats the comparison on every run with a limit of 1 % of the peak and 10 ps, which a factor of 2 in height or a 25 ps error in delay exceeds.

.. list-table::
   :header-rows: 1

   * - Cursor
     - h-1
     - h0
     - h1
     - h2
     - h3
     - h4
   * - share of the incident height
     - 0.037
     - 0.376
     - 0.148
     - 0.083
     - 0.054
     - 0.036

The main cursor arrives 3.29 ns after the centre of the bit that was sent. With the 800 mVppd transmitter it is 150 mV of differential signal at the receive end.

Simulation time
---------------

A transient of 650 bits (victim PRBS7, both aggressors PRBS31, 50 ohm a side at every port) through the channel alone took 127 s of CPU in ngspice 45 on one thread with a 5 ps step limit, for 68,368 time points at 0.93 ms a Newton iteration. With a 20 ps limit ngspice chose 26,739 points and took 56 s. The machine was shared with other runs, so these times vary by about 10 %. In the lane the step is set by the transistors, and the channel adds about 0.93 ms to each Newton iteration.

Bench sources
-------------

``channel/sources.py`` gives the bench's ideal sources, which the bench puts behind 50 ohm a side.

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``prbs(order, count, seed)``
     - count bits of PRBS7 or PRBS31
   * - ``prbs7(count, seed=0x7F)``
     - PRBS7, x^7 + x^6 + 1, b[k] = b[k-6] xor b[k-7]
   * - ``prbs31(count, seed)``
     - PRBS31, x^31 + x^28 + 1, b[k] = b[k-28] xor b[k-31]
   * - ``aggressor_bits(count, aggressor, seed=None)``
     - PRBS31 of the ``near`` or ``far`` aggressor, each with its own default seed
   * - ``data_waveform(bits, swing=0.8, edge=60e-12, unit_interval=500e-12, common=0.6, delay=0.0)``
     - times and the open-circuit p and n voltages of a transmitter
   * - ``clock_waveform(cycles, swing=0.6, edge=100e-12, frequency=500e6, common=0.6, delay=0.5e-9)``
     - times and the open-circuit p and n voltages of the reference clock
   * - ``pwl_text(times, values)``
     - the ngspice ``pwl(...)`` text of one source
   * - ``transmitter_pwl(bits, **options)``, ``clock_pwl(cycles, **options)``
     - the p and n texts of a transmitter or of the clock
   * - ``behavioural_text(times, values)``
     - the ngspice B-source text ``v = pwl(time, ...)`` of the same waveform, its last level held for 1 s
   * - ``transmitter_behavioural(bits, **options)``, ``clock_behavioural(cycles, **options)``
     - the p and n B-source texts of a transmitter or of the clock
   * - ``channel_sources(bit_count, delay, offset=0, victim_ac=("", ""), behavioural=False)``
     - the victim and both aggressors into the channel, as V sources or, with ``behavioural``, as B sources

The seed is the register's initial state. Its bit 0 holds the latest bit before the sequence and every new bit, which is also the output, enters at bit 0. A seed of 0 or one wider than the register raises ValueError.

The swing is what a matched load of 50 ohm a side receives, so each source's open-circuit voltage swings twice as far. The transmitter gives 800 mVppd (200 mV a side) into the matched load and the reference clock 600 mVppd at 500 MHz. The sources' common mode is 0.6 V. Edges are linear ramps whose 10-90 % time is 60 ps for data and 100 ps for the clock, centred on the bit boundary or on the clock's crossing. Bit 1 puts p above n. The waveform holds the first bit from time 0, so a bench with the board's coupling capacitors must begin at the common mode.

The PWL is written inline. The V element of ngspice 45 takes no PWL file, and the XSPICE filesource model, which reads one, sets no breakpoint at its corners. For 700 bits at a 5 ps step into resistors, filesource took 0.6 s against 2.0 s inline, but with a 20 ps step its edges were off by up to 6 % of the swing. The 1.4 s difference is about 1 % of the channel's own time.

Every corner of a PWL source is a breakpoint, on which ngspice ends a step and restarts at first order with a tenth of its step. The lane bench therefore drives its transmitters and reference from B sources with the same corners, which set no breakpoints and take the waveform's value at each time point. The note on the lane's time points at the sources' corners gives what this saves. A B source takes no ac value, so the benches with an ac analysis keep the V sources.
