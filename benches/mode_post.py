"""Print the mode testbench's figures from the waveforms that its deck wrote."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, mode_figures, read_table  # noqa: E402

COLUMNS = ["v(outp)", "v(outn)", "v(vcm)", "v(inp)", "v(inn)", "v(phi1)", "v(phi2)", "v(ready)",
           "v(gain4)", "v(gain4_out)"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vddd = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])
    try:
        figures = mode_figures(read_table(os.path.join(folder, "mode.dat"), COLUMNS), vddd)
    except MeasureError as error:
        print(f"mode_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
