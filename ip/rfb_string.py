"""Types the R_fb string of gm_fb.spice: 100 units of 5 kohm from ep to en, taps tp and tn
45 units in from each end. Run it and paste its output under the r_fb label."""

UNITS = 100
TAPS = {45: "tp", 55: "tn"}


def node(index):
    if index == 0:
        return "ep"
    if index == UNITS:
        return "en"
    if index in TAPS:
        return TAPS[index]
    # inner nodes are numbered without the taps
    return f"r{index - sum(1 for tap in TAPS if tap < index)}"


for unit in range(1, UNITS + 1):
    print(f"XR{unit} {node(unit - 1)} {node(unit)} VSS sky130_fd_pr__res_high_po_2p85 L=42.64 ; unit 5k")
