"""Print the stage testbench's figures from the waveforms that its deck wrote."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, gain_flags, post, stage_figures  # noqa: E402

COLUMNS = ["v(outp)", "v(outn)", "v(vcm)", "v(inp)", "v(inn)", "v(phi1)", "v(phi2)",
           "v(en)", "v(ready)", "v(gain4_out)", "i(vdda)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gain4", type=int, choices=(0, 1), default=0, help="setting held by the deck")
    setting = parser.parse_args().gain4

    def figures_of(table, vddd):
        if any(flag != bool(setting) for flag in gain_flags(table, vddd)):
            raise MeasureError(f"gain4_out does not stay at {setting} while ready is high")
        return stage_figures(table, vddd)

    return post("stage_post", "stage.dat", COLUMNS, figures_of)


if __name__ == "__main__":
    sys.exit(main())
