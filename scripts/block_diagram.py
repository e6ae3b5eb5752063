import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyArrowPatch, FancyBboxPatch

BLOCKS = {
    "VIN": (0.2, 3.0, 0.7, 0.5, "VIN"),
    "bootsw": (1.3, 2.9, 1.3, 0.7, "bootsw\nbootstrapped\nswitch"),
    "stage A": (3.2, 2.6, 1.8, 1.3, "zcstage A\nC1, C2 0.5 pF\nramp, detector"),
    "stage B": (6.4, 2.6, 1.8, 1.3, "zcstage B\nC1, C2 0.5 pF\nramp, detector"),
    "cmp A": (3.2, 0.9, 1.8, 0.9, "strongarm x2\nsub-ADC A"),
    "cmp B": (6.4, 0.9, 1.8, 0.9, "strongarm x2\nsub-ADC B"),
    "ladder": (4.8, -0.6, 1.8, 0.8, "refladder\n0.90 / 0.65 V"),
    "testgate": (8.7, 0.9, 1.3, 0.9, "testgate\nVTEST"),
    "biasgen": (4.8, 4.6, 1.8, 0.8, "biasgen\nIBIAS 1 uA"),
    "phasegen": (1.3, 4.6, 2.2, 0.8, "phasegen\nnon-overlap phases"),
    "ctrl": (8.7, 4.4, 1.8, 1.2, "unazca_ctrl\nSystemVerilog\nDOUT, DRDY, TDEC"),
}

ARROWS = [("VIN", "bootsw"), ("bootsw", "stage A"), ("stage A", "stage B"), ("stage A", "cmp A"),
          ("stage B", "cmp B"), ("ladder", "cmp A"), ("ladder", "cmp B"), ("testgate", "cmp B"),
          ("biasgen", "stage A"), ("biasgen", "stage B"), ("phasegen", "stage A"), ("cmp B", "ctrl"),
          ("ctrl", "biasgen")]


def centre(name):
    x, y, width, height, _ = BLOCKS[name]
    return x + width / 2, y + height / 2


def main(path):
    figure, axes = plt.subplots(figsize=(10, 6.2))
    patches = {}
    for name, (x, y, width, height, label) in BLOCKS.items():
        patches[name] = axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.05",
                                                      facecolor="#eef3f8", edgecolor="#234"))
        axes.text(x + width / 2, y + height / 2, label, ha="center", va="center", fontsize=9)
    for start, end in ARROWS:
        axes.add_patch(FancyArrowPatch(centre(start), centre(end), arrowstyle="-|>", mutation_scale=12,
                                       patchA=patches[start], patchB=patches[end], color="#456"))
    axes.add_patch(FancyArrowPatch(centre("ctrl"), centre("phasegen"), connectionstyle="arc3,rad=0.3", arrowstyle="-|>",
                                   mutation_scale=12, patchA=patches["ctrl"], patchB=patches["phasegen"], color="#456"))
    loop = FancyArrowPatch(centre("stage B"), centre("stage A"), connectionstyle="arc3,rad=0.45", arrowstyle="-|>",
                           mutation_scale=12, patchA=patches["stage B"], patchB=patches["stage A"], color="#a33")
    axes.add_patch(loop)
    axes.text(5.6, 4.25, "residue loop", color="#a33", ha="center", fontsize=9)
    axes.set_xlim(0, 10.8)
    axes.set_ylim(-0.9, 6.6)
    axes.axis("off")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/block_diagram.png")
