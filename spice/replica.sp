.subckt replica refp refn injp injn bias vdd vss

* reference
* 4 devices of 12.5 uA, as in ring_dac
xdiode bias bias vss vss sg13_lv_nmos w=2u l=2u m=4

* input bias
* 62.5 uA into four ring loads in series drops i r / 2, the ring's common mode
xcmsource vcm bias vss vss sg13_lv_nmos w=2u l=2u m=5
xcmload1 vdd cm1 vss rppd w=1u l=3.3u
xcmload2 cm1 cm2 vss rppd w=1u l=3.3u
xcmload3 cm2 cm3 vss rppd w=1u l=3.3u
xcmload4 cm3 vcm vss rppd w=1u l=3.3u
* 1 pF, keeps the reference off the bias point
xcmdecouple vcm vss cap_cmim w=26u l=26u

* high-pass input
* 490 fF against about 120 fF of gate, corner near 45 MHz with 6.3 k
xcouplep refp gatep cap_cmim w=18u l=18u
xcouplen refn gaten cap_cmim w=18u l=18u
xbiasp gatep vcm vss rppd w=0.5u l=12u
xbiasn gaten vcm vss rppd w=0.5u l=12u

* first stage
* a ring stage's loads, and its 60 um of pair for 0.5 mA in one pair
xload1p vdd mid1p vss rppd w=1u l=3.3u
xload1n vdd mid1n vss rppd w=1u l=3.3u
xpair1p mid1n gatep tail1 vss sg13_lv_nmos w=60u l=0.3u ng=8
xpair1n mid1p gaten tail1 vss sg13_lv_nmos w=60u l=0.3u ng=8
* 40 devices of 12.5 uA, 0.5 mA
xtail1 tail1 bias vss vss sg13_lv_nmos w=2u l=2u m=40

* second stage
xload2p vdd injp vss rppd w=1u l=3.3u
xload2n vdd injn vss rppd w=1u l=3.3u
xpair2p injn mid1p tail2 vss sg13_lv_nmos w=60u l=0.3u ng=8
xpair2n injp mid1n tail2 vss sg13_lv_nmos w=60u l=0.3u ng=8
xtail2 tail2 bias vss vss sg13_lv_nmos w=2u l=2u m=40

.ends replica
