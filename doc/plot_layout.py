"""PNG of a drawn cell from its GDS, with the run that made it written under the drawing."""
import datetime
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
CAPTION_LAYER = (255, 0)


def run_name(gds):
    """The checkout's commit, with -dirty for uncommitted changes, and the time the GDS was written."""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no git"
    written = datetime.datetime.fromtimestamp(os.path.getmtime(gds)).strftime("%Y-%m-%d %H:%M")
    return f"{commit}, {written}"


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()

    # caption in polygons under the drawing, so that it shows at any zoom
    caption = f"{top.name} {box.width():.1f} x {box.height():.1f} um, {os.path.basename(gds)} of {run_name(gds)}"
    text = db.TextGenerator.default_generator().text(caption, layout.dbu, 4.0)
    gap = 3.0
    text.move(round(box.left / layout.dbu), round((box.bottom - gap) / layout.dbu) - text.bbox().height())
    top.shapes(layout.layer(*CAPTION_LAYER)).insert(text)

    view = lay.LayoutView()
    view.show_layout(layout, False)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(4.0, 4.0))
    view.save_image(png, 900, 1000)
    print(f"{png}: {caption}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    main(*sys.argv[1:])
