Lock judged over a few nanoseconds
==================================

ring_lock at ss_1v14_125c in a clean-clone CI run read a period of 2001.06 ps at rotator code 0 with 2.96 ps of drift and counted the ring as locked (design review DR37). The lock check took ck0's period over the last two reference cycles, within 0.1 %, and every clock within 5 ps of its final phase over the last three readings, about 4 ns. A ring that slips against the reference by 1 ps a cycle moves 2 ps in that time and passed.

Cause
-----

The window was too short to tell a slipping ring from one that is still settling. A scratch run of the ring_lock deck at ss_1v14_125c (frequency code 63, schematic clock path with the extracted ring core) held rotator codes 0 and 4 for 50 reference cycles from the operating point and read every clock at every reference edge. The clocks approach their lock phase with a tail of about 6 reference cycles (12 ns), as the design note "Block characterisation over its CPU budget" found after the table run's acquisition.

.. list-table:: Worst clock's distance from its phase at the 49th edge, ss_1v14_125c, code 63 (ps)
   :header-rows: 1

   * - Reference edge
     - 12
     - 20
     - 22
     - 25
     - 30
     - 40
   * - rotator code 0
     - 5.56
     - 1.55
     - 1.12
     - 0.70
     - 0.31
     - 0.05
   * - rotator code 4
     - 5.34
     - 1.59
     - 1.15
     - 0.71
     - 0.31
     - 0.05

The old check read the 9th to 11th edges, where the clocks still moved by about 1.4 ps a cycle (2.84 ps of drift in ring_lock at the same corner), and they settled to within 0.05 ps by the 40th. The ring was locked and still settling, and the old check could not have told it from a slipping one.

Fix
---

``lock_check`` in ``surotor/ringchar.py`` judges the last 20 reference cycles of a hold (``LOCK_WINDOW``, 21 readings). A ring is locked when no clock moves by more than 1 ps over the window (``DRIFT_LIMIT_PS``, peak to peak), ck0's mean period over the window is the reference's within 0.1 %, and the final spacing error is within 18 ps. A ring slipping by 0.06 ps a cycle fails. drift_codeN_ps and period_codeN_ps are now the window's figures. ring_mismatch holds its locked codes ``LOCK_CYCLES`` as ring_lock does, because the check refuses fewer than 21 readings.

ring_lock holds each locked code 46 cycles from the operating point (``LOCK_CYCLES``), 26 to settle and 20 judged, where it held 12. On the readings above, 22, 24 and 26 cycles of settling leave 1.31, 0.96 and 0.70 ps of drift over the window at ss, the last as the bench read it. The characterisation's table run holds codes 0 and 4 for 32 cycles (``LOCK_HELD``) instead of 8. Its approach fit, ``settling`` and ``settle_constant`` still read the first eight cycles after the step, and the window covers the 11th to 31st edges. Read from the same run at ss_1v14_125c, a window from the 7th edge (a hold of 28 cycles) moved 0.67 ps at code 0 and 1.33 ps at code 4, from the 9th 0.28 and 0.49 ps, and from the 11th 0.14 and 0.19 ps. The frequency-code step of ring_lock now comes after the settled hold, so step_shift_ps and step_settle_ns no longer carry the start-up tail.

.. list-table:: ring_lock, schematic clock path with the extracted ring core (ss from the side-by-side runs below, tt and ff from signoff sim)
   :header-rows: 1

   * - Corner
     - Frequency code
     - Drift at code 0 and 4 (ps)
     - Period at code 0 and 4 (ps)
     - Spacing error (ps)
     - Locked
     - step_shift_ps
   * - ss_1v14_125c, old check
     - 63
     - 2.84, 1.21
     - 2001.14, 2000.59
     - 15.00
     - 1
     - -43.88
   * - ss_1v14_125c
     - 63
     - 0.69, 0.70
     - 2000.03, 2000.03
     - 14.21
     - 1
     - -41.24
   * - tt_1v20_27c
     - 45
     - 0.35, 0.39
     - 2000.01, 2000.02
     - 13.84
     - 1
     - -31.77
   * - ff_1v26_m40c
     - 25
     - 0.60, 0.64
     - 2000.00, 2000.01
     - 13.91
     - 1
     - -23.35

.. list-table:: ring_char at ss_1v14_125c, old and new side by side on one ngspice thread each
   :header-rows: 1

   * - Figure
     - Old
     - New
   * - drift at code 0 and 4 (ps)
     - not read
     - 0.14, 0.19
   * - locked
     - 1
     - 1
   * - inl_lsb
     - 0.774
     - 0.779
   * - table_spacing_ps
     - 15.43
     - 15.44
   * - settle_constant_ps
     - 2972
     - 2975
   * - step_shift_ps
     - -43.82
     - -43.81
   * - CPU s
     - 282
     - 330

ring_char run alone with ``signoff sim`` reads 0.04 and 0.26 ps of drift at tt_1v20_27c (inl_lsb 0.937, table_spacing_ps 16.06) and 0.40 and 0.44 ps at ff_1v26_m40c (1.001 and 15.07), locked at both. Before this change, the clean-clone CI run of commit d8c224d read the model's rotator INL as 0.94 and 0.99 LSB there and its worst phase spacing as 16.06 and 15.08 ps.

The longer holds cost CPU. Run side by side with the old bench, one ngspice thread each, at ss_1v14_125c, ring_lock took 126 CPU s against 65 (1.94 times, 200 against 64 ns of locked runs, the pick's counts unchanged), and ring_char 330 against 282 (1.17 times). The lock-range search of ``scripts/ring_sweep.py`` runs ring_lock at every offset and grows alike.
