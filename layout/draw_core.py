# ---------------------------------------------------------------------------
# draw_core.py  layouts of redsa and ctx_select, into build/layout
# ---------------------------------------------------------------------------
# Each cell is placed by hand in its own script (redsa_layout.py,
# ctx_select_layout.py); this one draws both and saves their GDS.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ctx_select_layout  # noqa: E402
import kit  # noqa: E402
import redsa_layout  # noqa: E402


def main():
    """Draw both cells; one that cannot be drawn leaves its old GDS out of
    date, so it is removed and the run fails."""
    folder = kit.ROOT / "build/layout"
    failed = []
    for name, module in (("redsa", redsa_layout), ("ctx_select", ctx_select_layout)):
        try:
            drawing = module.draw()
        except SystemExit as problem:
            (folder / f"{name}.gds").unlink(missing_ok=True)
            failed.append(str(problem))
            continue
        drawing.save(folder / f"{name}.gds")
        box = drawing.cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")
    if failed:
        sys.exit("\n".join(failed))


if __name__ == "__main__":
    main()
