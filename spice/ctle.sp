.subckt ctle inp inn outp outn bias srcp srcn tailp tailn vdd vss

* loads
* 230 ohm, 1 mA a side drops 0.23 V
xloadp vdd outp vss rppd w=2u l=1.5u
xloadn vdd outn vss rppd w=2u l=1.5u

* input pair
* 17 uA/um, vgs near 0.6 V at 1 mA
xinp outn inp srcp vss sg13_lv_nmos w=60u l=0.13u ng=12
xinn outp inn srcn vss sg13_lv_nmos w=60u l=0.13u ng=12

* Neutralize the pair's gate-drain overlap with an nmos tied across to the
* opposite output. A cmim misses the overlap at the corners, and the overlap
* carries data to the loads while cal is high.
* 29 um, source and drain tied, matches the 60 um pair's overlap
xneutp outp inp outp vss sg13_lv_nmos w=29u l=0.13u ng=6
xneutn outn inn outn vss sg13_lv_nmos w=29u l=0.13u ng=6

* degeneration
* 290 ohm, about 6 dB from dc to the peak with gm near 11 mS
xdegres srcp srcn vss rppd w=2u l=2.0u
* 1.55 pF, zero at 1 / (2 pi rs cs) = 350 MHz
xdegcap srcp srcn cap_cmim w=32u l=32u

* tails
* 50 uA diode, two 7 um fingers as in the tails
xdiode bias bias vss vss sg13_lv_nmos w=14u l=0.5u ng=2
* 21x the diode, about 1 mA each at the tail's lower vds; 3.4 uA/um keeps vdsat under 0.19 V at ss
xtailp tailp bias vss vss sg13_lv_nmos w=294u l=0.5u ng=42
xtailn tailn bias vss vss sg13_lv_nmos w=294u l=0.5u ng=42

.ends ctle
