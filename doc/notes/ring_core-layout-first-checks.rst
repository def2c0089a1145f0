First DRC and LVS findings on the ring core
===========================================

The first runs of ``signoff run signoff/ring_core.toml --only drc,lvs`` found a few slips, each mended in the layout script.

Cause
-----

The internal pair's tail line joins a single column, so it fell under the Metal2 minimum area (M2.d). Vias at the very end of the vss lines in Metal4 lacked their endcap (M4.c1). The two code lines of the top switch row lay 0.16 um apart where their via pads met (M2.b), and the gate pads of the one-finger switches were under the Metal1 minimum area (M1.d). The vss lines at the stage boundaries stopped below the top switch row, so its rail reached vss only through the substrate, which LVS refuses.

Fix
---

The single-column tail line reaches 0.3 um past its via, the vss lines in Metal4 run 0.6 um past the last via, code lines take their vias without pads, switch gate pads are 0.32 um wide, and the vss lines at the stage boundaries run up to the top switch rail.
