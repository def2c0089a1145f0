.subckt ring_core o0p o0n o1p o1n o2p o2n o3p o3n injp injn vdd vss
xload0p vdd o0p vss rppd w=1u l=3.3u
C0 o0p injp 0.5f
C1 injp o0p 2.5e-16
C2 o0p injn 0.70f
C3 o0n injp 0.40f
C4 injn o0n 0.90f
C5 o1p injp 0.6f
C6 o1p injn 0.6f
C7 o1n injp 0.6f
C8 o1n injn 0.6f
C9 o2p injp 0.6f
C10 o2p injn 0.62f
C11 o2n injp 0.6f
C12 o2n injn 0.6f
C13 o3p injp 0.6f
C14 o3p injn 0.6f
C15 o3n injp 0.6f
C16 o3n injn 0.6f
C17 o0p vss 30f
C18 o0p o0n 2.8f
.ends ring_core
