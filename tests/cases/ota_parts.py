import sys
from pathlib import Path

# KLayout's own Python does not see the repository, so it goes on the path here.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from yanora import records  # noqa: E402
from yanora.layout import draw, primitives  # noqa: E402


def main():
    folder = Path(globals().get("out", ""))
    wanted = [name for name in globals().get("cells", "").split(",") if name]
    if not wanted or not str(folder):
        raise ValueError("no cells or no out folder given")
    parts = {record.name: record for cell in records.load_ota().values() for record in cell.parts.values()}
    unknown = [name for name in wanted if name not in parts]
    if unknown:
        raise records.RecordError(f"no OTA part {', '.join(unknown)}")
    folder.mkdir(parents=True, exist_ok=True)
    for name in wanted:
        layout = draw.new_layout()
        cell = primitives.build(layout, parts[name])
        layout.write(str(folder / f"{cell.name}.gds"))
        print(f"wrote {folder / cell.name}.gds")


try:
    main()
except (records.RecordError, NotImplementedError, ValueError, RuntimeError) as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
