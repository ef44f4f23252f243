from schgen import Cell

cell = Cell("azcap")
cell.port("top", "io")
cell.port("bottom", "io")
cell.port("vss", "io")

cell.mim("C", "top", "bottom", 31, 31, note="2 pF, kT/C and tap settling")
cell.wire("C_bottom", "bottom", "vss", "38f", note="met3 plate to substrate, which the mim model leaves out")
