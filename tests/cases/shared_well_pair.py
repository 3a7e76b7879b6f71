"""Draws a PMOS pair in shared-well mode; run under klayout -zz with -rd out=FOLDER."""

import json
from pathlib import Path

import klayout.db as db

from routedtank import params, tech
from routedtank.primitives import pmos_pair

values = params.load(Path(__file__).resolve().parents[2] / "params" / "qvco.toml")
layout = db.Layout()
layout.dbu = tech.DBU
layout.technology_name = tech.TECHNOLOGY
pair = pmos_pair(layout, "shared_pair", {"drain": "D1", "gate": "G1", "bulk": "NW"},
                 {"drain": "D2", "gate": "G2", "bulk": "NW"}, "VDD", values["switch"], values["layout"],
                 split_wells=False, shared_bulk="NW")
folder = Path(globals()["out"])
pair.cell.write(str(folder / "shared_pair.gds"))
(folder / "shared_pair.json").write_text(json.dumps(pair.manifest))
(folder / "shared_pair.spice").write_text(pair.subckt.text())
