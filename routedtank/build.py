"""Build the GDS, schematic netlist and manifest of every listed cell.

Run under `klayout -zz` with KLAYOUT_PATH set to the kit's klayout folder, so
that the SG13_dev PCells load:

    klayout -zz -rd params=params/qvco.toml -rd out=build -r routedtank/build.py
"""

import json
import sys
from pathlib import Path

import klayout.db as db

from routedtank import inductor, netlist, params as parameters, tech
from routedtank.blocks import qvco, qvco_layout


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = tech.TECHNOLOGY
    return layout


def write_gds(layout, cell, path):
    """Write cell alone, without KLayout's context records, as GDS2 to path."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


def build(params_path, out, cells=None, schematics=None, blocks=None):
    values = parameters.load(params_path)
    if db.Library.library_by_name(tech.PCELL_LIBRARY) is None:
        raise RuntimeError(f"the PCell library {tech.PCELL_LIBRARY} is not loaded; run under klayout -zz "
                           "with KLAYOUT_PATH set to the kit's klayout folder")
    out = Path(out)
    for folder in ("gds", "schematic", "manifest"):
        (out / folder).mkdir(parents=True, exist_ok=True)

    for name in cells or qvco.CELLS:
        layout = new_layout()
        drawn = qvco.CELLS[name](layout, values)
        write_gds(layout, drawn.cell, out / "gds" / f"{name}.gds")

        netlist.write(out / "schematic" / f"{name}.spice", [drawn.subckt],
                      f"{name}: schematic netlist written by routedtank.build from {params_path}")
        manifest = dict(drawn.manifest, generator="routedtank.build", params=str(params_path))
        (out / "manifest" / f"{name}.json").write_text(json.dumps(manifest, indent=1) + "\n")
        print(f"built {name}")

    for name in schematics or qvco.SCHEMATICS:
        layout = new_layout()
        subckts, manifest = qvco.SCHEMATICS[name](layout, values)
        netlist.write(out / "schematic" / f"{name}.spice", subckts,
                      f"{name}: schematic netlist written by routedtank.build from {params_path}")
        manifest = dict(manifest, generator="routedtank.build", params=str(params_path))
        (out / "manifest" / f"{name}.json").write_text(json.dumps(manifest, indent=1) + "\n")
        print(f"built the schematic of {name}")

    # blocks drawn apart from their schematic, with their layout manifest in a folder of its own
    (out / "layout").mkdir(exist_ok=True)
    for name in blocks or qvco_layout.BLOCKS:
        layout = new_layout()
        drawn = qvco_layout.BLOCKS[name](layout, values)
        write_gds(layout, drawn.cell, out / "gds" / f"{name}.gds")
        manifest = dict(drawn.manifest, generator="routedtank.build", params=str(params_path))
        (out / "layout" / f"{name}.json").write_text(json.dumps(manifest, indent=1) + "\n")
        print(f"built the layout of {name}")

    spiral = values["spiral"]
    (out / "models").mkdir(exist_ok=True)
    model = inductor.spice_model(spiral["turns"], spiral["width_um"], spiral["spacing_um"], spiral["inner_um"])
    (out / "models" / "inductor3.spice").write_text(
        f"* inductor3: spiral model written by routedtank.build from {params_path}\n\n{model}")
    halves = values["halves"]
    model = inductor.spice_model2(halves["turns"], halves["width_um"], halves["spacing_um"], halves["inner_um"])
    (out / "models" / "inductor2.spice").write_text(
        f"* inductor2: model of the tank halves written by routedtank.build from {params_path}\n\n{model}")


def main():
    settings = globals()
    params_path = settings.get("params", "params/qvco.toml")
    out = settings.get("out", "build")
    cells = settings.get("cells")
    try:
        build(params_path, out, cells.split(",") if cells else None)
    except (parameters.ParameterError, inductor.InductorError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
