"""Drawn cell pictures"""

import argparse
import os
import pathlib

import klayout.lay as lay

PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="Render drawn cells from build/gds into PNG pictures.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out", default="doc", help="folder for CELL.png")
    args = parser.parse_args()
    for name in args.cells:
        source = pathlib.Path("build/gds") / f"{name}.gds"
        if not source.exists():
            raise SystemExit(f"plot_cells: {source} is missing, run make layout first")

        # Render every layer of the kit's own layer properties
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.load_layout(str(source), True)
        view.load_layer_props(str(PROPERTIES))
        view.max_hier()
        view.zoom_fit()
        target = pathlib.Path(args.out) / f"{name}.png"
        view.save_image(str(target), 900, 450)
        print(f"plot_cells: {source} drawn into {target}")


if __name__ == "__main__":
    main()
