from schgen import Cell

UNIT_L = 69.2
SEGMENT_L = 2.4
CENTRE_L = 2.6
STRIPS = 4

cell = Cell("divider")
cell.port("vrail", "io")
cell.port("vss", "io")
for tap in range(32):
    cell.port(f"t{tap}", "out")

# bottom string
for index in range(8):
    lower = "vss" if index == 0 else f"b{index}"
    cell.res(f"RB{index}", f"b{index + 1}", lower, "vss", UNIT_L,
             note="unit, same geometry as the top string" if index == 0 else "")

# centring segments, four strips of the unit width each
for strip in range(STRIPS):
    cell.res(f"RC0{'abcd'[strip]}", "b9", "b8", "vss", CENTRE_L,
             note="puts the trip between t15 and t16" if strip == 0 else "")
    cell.res(f"RC1{'abcd'[strip]}", "t0", "b9", "vss", CENTRE_L)

# trim segments, four strips of the unit width each
for strip in range(STRIPS):
    for index in range(31):
        cell.res(f"RS{index}{'abcd'[strip]}", f"t{index + 1}", f"t{index}", "vss", SEGMENT_L,
                 note="0.69 um strips track the units over corners" if index == 0 and strip == 0 else "")

# top string
for index in range(16):
    lower = "t31" if index == 0 else f"u{index}"
    upper = "vrail" if index == 15 else f"u{index + 1}"
    cell.res(f"RT{index}", upper, lower, "vss", UNIT_L,
             note="twice the bottom string" if index == 0 else "")
