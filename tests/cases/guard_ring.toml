# Cases of checks/guard_ring.py, read by tests/test_guard_ring.py.
#
# Each case is made at run time from a fresh lna24_core.gds that layout/lna24_core.py draws from
# tests/cases/sizing/plan_start.toml (24 fingers each), with the damage below applied in order,
# then checked with --cell, --gate and --tie as given.
#   expect   the verdict, "pass" or "fail"
#   exit     the exit code: 0 pass, 1 the layout fails, 2 the input can't be read
#   says     text that the findings must contain
#
# Inputs that aren't the built layout:
#   input = "missing"    no file at all
#   input = "random"     4 kB of seeded random bytes
#   input = "truncated"  the first half of the built GDS
#   input = "text"       a text file
#
# Damage, each an entry of `damage`:
#   op = "delete"   remove the shapes on `layers`; with within = "ring" only those inside the
#                   ring's pSD; with text = "NAME" only the texts of that name
#   op = "cut"      cut a band `width_nm` wide across the middle of one `side` of the ring, out
#                   of the ring's shapes on `layers`
#   op = "stretch"  move one `side` of the ring so that the inner edge of that side comes to
#                   `offset_nm` beyond an edge (`edge`) of a reference: `ref` = "finger" (the M1
#                   gates inside the ring, left to right, picked by `index`) or "activ" (the M1
#                   Activ); the two sides that meet it grow or shrink with it. All the ring's
#                   layers move, or only those in `layers`
#   op = "move_text" move the text `text` to the place and layer of the text `onto`
# Layer names: Activ, GatPoly, Cont, Metal1, Metal1.pin, Metal1.text, pSD.

[[case]]
name = "as drawn"
expect = "pass"
exit = 0
says = ["24 NMOS gate(s) on net G", "holds all 24 gates", "the ring is on net VSS"]

[[case]]
name = "ring side drawn in close to M1"
expect = "pass"
exit = 0
says = ["holds all 24 gates", "the ring is on net VSS"]
damage = [{ op = "stretch", side = "right", ref = "activ", edge = "right", offset_nm = 300 }]

[[case]]
name = "ring removed"
expect = "fail"
exit = 1
says = ["no P+ ring"]
damage = [{ op = "delete", within = "ring", layers = ["Activ", "pSD", "Cont", "Metal1", "Metal1.pin"] }]

[[case]]
name = "ring Activ removed, pSD and metal left"
expect = "fail"
exit = 1
says = ["no P+ ring"]
damage = [{ op = "delete", within = "ring", layers = ["Activ"] }]

[[case]]
name = "gap in the ring Activ"
expect = "fail"
exit = 1
says = ["the P+ ring around the gates is open: gap at"]
damage = [{ op = "cut", side = "left", width_nm = 400, layers = ["Activ"] }]

[[case]]
name = "gap in the ring pSD"
expect = "fail"
exit = 1
says = ["the P+ ring around the gates is open: gap at"]
damage = [{ op = "cut", side = "top", width_nm = 400, layers = ["pSD"] }]

[[case]]
name = "narrow gap, one grid step"
expect = "fail"
exit = 1
says = ["the P+ ring around the gates is open"]
damage = [{ op = "cut", side = "bottom", width_nm = 5, layers = ["Activ"] }]

# Just past the limit: the right side is drawn in between the last two fingers, so the ring
# stays closed and holds 23 fingers. (A finger can't be left out without the ring crossing the
# gate poly bars, so the check also reports the poly over P+.)
[[case]]
name = "closed ring shrunk so the last finger is outside"
expect = "fail"
exit = 1
says = ["leaves 1 of 24 gates outside: finger 24 at"]
damage = [{ op = "stretch", side = "right", ref = "finger", index = -2, edge = "right", offset_nm = 10 }]

# One step further: the ring's Activ and pSD lie over the last finger (its contacts and Metal1
# stay), so pSD turns that finger into P+ and it is no NMOS gate any more; the 23 left are
# inside a closed ring tied to VSS. Only the poly over P+ shows it.
[[case]]
name = "closed ring drawn over the last finger"
expect = "fail"
exit = 1
says = ["23 NMOS gate(s) on net G,", "holds all 23 gates", "the ring is on net", "poly of net G runs over P+ Activ"]
damage = [{ op = "stretch", side = "right", ref = "finger", index = -1, edge = "left", offset_nm = -100, layers = ["Activ", "pSD"] }]

[[case]]
name = "ring contacts removed"
expect = "fail"
exit = 1
says = ["is not on the VSS net: it has no contact, so it floats"]
damage = [{ op = "delete", within = "ring", layers = ["Cont"] }]

[[case]]
name = "VSS label moved onto the VDD net"
expect = "fail"
exit = 1
says = ["is not on the VSS net: its 120 contact(s) reach an unlabelled net"]
damage = [{ op = "move_text", text = "VSS", onto = "VDD" }]

[[case]]
name = "VSS label missing"
expect = "fail"
exit = 1
says = ["no text VSS in cell lna24_core", "no net carries the label VSS"]
damage = [{ op = "delete", text = "VSS", layers = ["Metal1.text"] }]

[[case]]
name = "G label missing"
expect = "fail"
exit = 1
says = ["no text G in cell lna24_core", "no net carries the label G"]
damage = [{ op = "delete", text = "G", layers = ["Metal2.text"] }]

[[case]]
name = "gate label names a net with no gate"
expect = "fail"
exit = 1
gate = "S"
says = ["no NMOS gate (GatPoly over Activ, outside pSD and NWell) on net S"]

[[case]]
name = "wrong cell name"
expect = "fail"
exit = 2
cell = "lna24_cor"
says = ["no cell 'lna24_cor' (top cells: lna24_core)"]

[[case]]
name = "missing GDS"
expect = "fail"
exit = 2
input = "missing"
says = ["no such file"]

[[case]]
name = "garbled GDS, random bytes"
expect = "fail"
exit = 2
input = "random"
says = ["not a GDS stream"]

[[case]]
name = "garbled GDS, cut short"
expect = "fail"
exit = 2
input = "truncated"
says = ["cannot read the GDS stream", "end-of-file"]

[[case]]
name = "not GDS, a text file"
expect = "fail"
exit = 2
input = "text"
says = ["not a GDS stream"]
