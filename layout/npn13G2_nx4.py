import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("npn13G2_nx4")
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 4})
if device is None:
    raise SystemExit("the SG13_dev PCell library is not loaded: set KLAYOUT_PATH to the kit's klayout folder")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(output)
