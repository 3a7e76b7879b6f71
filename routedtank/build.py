"""Build the GDS, schematic netlist and manifest of every listed cell.

Run under `klayout -zz` with KLAYOUT_PATH set to the kit's klayout folder, so
that the SG13_dev PCells load:

    klayout -zz -rd params=params/qvco.toml -rd out=build -r routedtank/build.py
"""

import json
import sys
from pathlib import Path

import klayout.db as db

from routedtank import netlist, params as parameters, tech
from routedtank.blocks import qvco


def build(params_path, out, cells=None):
    values = parameters.load(params_path)
    if db.Library.library_by_name(tech.PCELL_LIBRARY) is None:
        raise RuntimeError(f"the PCell library {tech.PCELL_LIBRARY} is not loaded; run under klayout -zz "
                           "with KLAYOUT_PATH set to the kit's klayout folder")
    out = Path(out)
    for folder in ("gds", "schematic", "manifest"):
        (out / folder).mkdir(parents=True, exist_ok=True)

    for name in cells or qvco.CELLS:
        layout = db.Layout()
        layout.dbu = tech.DBU
        layout.technology_name = tech.TECHNOLOGY
        drawn = qvco.CELLS[name](layout, values)

        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.select_cell(drawn.cell.cell_index())
        layout.write(str(out / "gds" / f"{name}.gds"), options)

        netlist.write(out / "schematic" / f"{name}.spice", [drawn.subckt],
                      f"{name}: schematic netlist written by routedtank.build from {params_path}")
        manifest = dict(drawn.manifest, generator="routedtank.build", params=str(params_path))
        (out / "manifest" / f"{name}.json").write_text(json.dumps(manifest, indent=1) + "\n")
        print(f"built {name}")


def main():
    settings = globals()
    params_path = settings.get("params", "params/qvco.toml")
    out = settings.get("out", "build")
    cells = settings.get("cells")
    try:
        build(params_path, out, cells.split(",") if cells else None)
    except (parameters.ParameterError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
