import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import snm  # noqa: E402


def main(folder, output, label):
    q_forced, qb_out, qb_forced, q_out = snm.load(Path(folder) / snm.FILE_NAME)
    margin = 1000 * snm.snm(Path(folder) / snm.FILE_NAME)
    figure, axes = plt.subplots(figsize=(4, 4), dpi=100)
    axes.plot(q_forced, qb_out, label="QB against Q")
    axes.plot(q_out, qb_forced, label="Q against QB")
    axes.set_xlabel("V(Q) (V)")
    axes.set_ylabel("V(QB) (V)")
    axes.set_title(f"read butterfly, {label}\nnoise margin {margin:.0f} mV", fontsize=9)
    axes.set_aspect("equal")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:4])
