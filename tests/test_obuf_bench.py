"""Tests of the obuf bench's mismatch copies in one deck (benches/obuf.py: seed_cells): each seed's
copy under its own subcircuit name, every device with its draw, and a netlist it can't rename refused."""

import sys
from pathlib import Path

import pytest

BENCHES = str(Path(__file__).resolve().parents[1] / "benches")
if BENCHES not in sys.path:
    sys.path.append(BENCHES)          # after the root: benches/model.py must not hide the package
import obuf  # noqa: E402
from model import spice  # noqa: E402

CELL = """* a two-device buffer
.subckt obuf in out loc vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Cw out vss {cwire*kc}
.ends obuf
"""


def test_seed_copy_renamed_with_a_draw_on_every_device(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELL)
    path, name, ndev = obuf.seed_cells(tmp_path, 7, cells)
    text = Path(path).read_text()
    assert name == "obuf_s07" and ndev == 2
    assert ".subckt obuf_s07 in out loc vdd vss" in text and ".ends obuf_s07" in text
    assert ".subckt obuf " not in text
    assert text.count("delvtrand=") == 2
    other = Path(obuf.seed_cells(tmp_path, 8, cells)[0]).read_text()
    assert other != text.replace("obuf_s07", "obuf_s08")       # another seed, other draws


def test_seed_copy_refuses_a_netlist_with_more_than_the_buffer(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELL + ".subckt other a b\nRx a b 1k\n.ends other\n")
    with pytest.raises(spice.SpiceError):
        obuf.seed_cells(tmp_path, 1, cells)
    cells.write_text("* no subcircuit\nRx a b 1k\n")
    with pytest.raises(spice.SpiceError):
        obuf.seed_cells(tmp_path, 1, cells)
