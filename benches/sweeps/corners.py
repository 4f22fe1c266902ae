# ------------------------------------------------------------------------------
# corners.py    corner headers and netlists for the sweeps outside CI
# ------------------------------------------------------------------------------
import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# MOS and diode corner, passives, VDDD
PROCESS = {
    "tt":      ("tt", "typ", 1.2),
    "ss_cold": ("ss", "wcs", 1.08),
    "ff_hot":  ("ff", "bcs", 1.32),
}
CELLS = ("kustun_pair", "kustun_follower", "kustun_varactor", "kustun_dac", "kustun_detector", "kustun_buffer")

# The sign-off's own netlist of the six cells, the pair and the follower
# extracted, as `make check` or `signoff sim signoff/kustun.toml trim` (or
# model_tank, which lists the same cells) leaves it.
SIGNOFF_NETLISTS = ("build/signoff/kustun/spec/trim/tt/cells.spice",
                    "build/signoff/kustun.sim.trim/spec/trim/tt/cells.spice",
                    "build/signoff/kustun.sim.model_tank/spec/model_tank/tt/cells.spice")


def signoff_netlist():
    """The newest cells netlist that a sign-off of the trim bench left, or None."""
    found = [ROOT / path for path in SIGNOFF_NETLISTS if (ROOT / path).is_file()]
    return max(found, key=lambda path: path.stat().st_mtime) if found else None


def setup(corner, folder, extracted=False):
    """Write the corner header and the cells netlist into folder and point the decks at them.

    The header holds the same libraries as the sign-off's. With extracted,
    the netlist is the sign-off's own (the pair and the follower from their
    layout), otherwise the schematics.
    """
    mos, passives, vddd = PROCESS[corner]
    setup_process(mos, passives, folder, extracted, corner)
    return vddd


def setup_process(mos, passives, folder, extracted=False, title=None):
    """As setup, for a MOS corner and a passives corner given apart."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {title or mos + ' ' + passives}\n"
                      f".lib {models}/cornerMOSlv.lib mos_{mos}\n"
                      f".lib {models}/cornerMOShv.lib mos_{mos}\n"
                      f".lib {models}/cornerRES.lib res_{passives}\n"
                      f".lib {models}/cornerCAP.lib cap_{passives}\n"
                      f".lib {models}/cornerHBT.lib hbt_{passives}\n"
                      f".lib {models}/cornerDIO.lib dio_{mos}\n"
                      f".include {models}/sg13g2_bondpad.lib\n"
                      ".option reltol=1e-4 method=trap rshunt=1e12\n")
    netlist = folder / "cells.spice"
    if extracted:
        source = signoff_netlist()
        if source is None:
            raise SystemExit("no sign-off netlist of the six cells; run `signoff sim signoff/kustun.toml "
                             "model_tank --corner tt` first")
        shutil.copyfile(source, netlist)
    else:
        netlist.write_text("\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in CELLS))
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
