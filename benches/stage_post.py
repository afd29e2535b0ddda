"""Print the stage testbench's figures from the waveforms that its deck wrote."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, gain_flags, read_table, stage_figures  # noqa: E402

COLUMNS = ["v(outp)", "v(outn)", "v(vcm)", "v(inp)", "v(inn)", "v(phi1)", "v(phi2)",
           "v(en)", "v(ready)", "v(gain4_out)", "i(vdda)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gain4", type=int, choices=(0, 1), default=0, help="setting held by the deck")
    setting = parser.parse_args().gain4
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vddd = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])
    try:
        table = read_table(os.path.join(folder, "stage.dat"), COLUMNS)
        flags = gain_flags(table, vddd)
        if any(flag != bool(setting) for flag in flags):
            raise MeasureError(f"gain4_out does not stay at {setting} while ready is high")
        figures = stage_figures(table, vddd)
    except MeasureError as error:
        print(f"stage_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
