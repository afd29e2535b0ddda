"""Print the supply-step testbench's figures from the waveforms that its deck wrote."""
import sys
import os

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import post, supply_step_figures  # noqa: E402

COLUMNS = ["v(outp)", "v(outn)", "v(vcm)", "v(inp)", "v(inn)", "v(phi1)", "v(phi2)", "v(ready)",
           "v(vdda)", "v(xdut.vcmfb)", "v(xdut.xstage.vbn)"]


def main():
    return post("supply_step_post", "supply_step.dat", COLUMNS, supply_step_figures)


if __name__ == "__main__":
    sys.exit(main())
