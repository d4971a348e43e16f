"""GDS layers of IHP SG13G2 and the rules that the generators draw to, in nanometres."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)

PIN = 2
LABEL = 25

# Rules, from the kit's layout rules
CONT_SIZE = 160          # Cnt.a
CONT_SPACE = 180         # Cnt.b
ACTIV_OVER_CONT = 70     # Cnt.c
POLY_OVER_CONT = 70      # Cnt.d
POLY_CONT_TO_ACTIV = 140 # Cnt.e
CONT_TO_GATE = 110       # Cnt.f
METAL_ENDCAP = 50        # M1.c1, V1.c1, M2.c1, V2.c1, M3.c1
VIA_SIZE = 190           # V1.a, V2.a
VIA_SPACE = 220          # V1.b, V2.b
METAL1_SPACE = 180       # M1.b
WIDE_METAL1_SPACE = 220  # M1.e
WIDE_METAL2_SPACE = 240  # M2.e
GATE_ENDCAP = 180        # Gat.c
PSD_OVER_ACTIV = 30      # pSD.c1
PSD_TO_GATE = 300        # pSD.j
