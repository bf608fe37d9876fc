"""Types out the 64 segment lines of the gainnet string (taps A8, A32, B32, B8 after 28, 31, 33 and 36)."""

TAPS = {0: "O1", 28: "A8", 31: "A32", 33: "B32", 36: "B8", 64: "O2"}


def node(index):
    return TAPS.get(index, f"t{index}")


for index in range(64):
    if index == 28:
        print("\n* middle eight, taps A8 A32 B32 B8")
    if index == 36:
        print()
    print(f"XR{index + 1} {node(index)} {node(index + 1)} VSS sky130_fd_pr__res_high_po w=5.73 l=21.3")
