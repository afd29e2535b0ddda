"""Print the mode testbench's figures from the waveforms that its deck wrote."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import mode_figures, post  # noqa: E402

COLUMNS = ["v(outp)", "v(outn)", "v(vcm)", "v(inp)", "v(inn)", "v(phi1)", "v(phi2)", "v(ready)",
           "v(gain4)", "v(gain4_out)"]

if __name__ == "__main__":
    sys.exit(post("mode_post", "mode.dat", COLUMNS, mode_figures))
