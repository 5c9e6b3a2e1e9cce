import sys
from pathlib import Path

# KLayout's own Python does not see the repository, so it goes on the path here.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from yanora import records  # noqa: E402
from yanora.layout import draw, primitives  # noqa: E402


def main():
    folder = Path(globals().get("out", "build/gds"))
    wanted = [name for name in globals().get("cells", "").split(",") if name]
    found = records.load()

    # OTA parts are drawn only when named, so that the default build holds the primitives that signoff lists.
    parts = [name for name in globals().get("parts", "").split(",") if name]
    if parts:
        found = {record.name: record for cell in records.load_ota().values() for record in cell.parts.values()}
        wanted = parts

    unknown = [name for name in wanted if name not in found]
    if unknown:
        raise records.RecordError(f"no record for {', '.join(unknown)}")
    folder.mkdir(parents=True, exist_ok=True)
    for name, record in found.items():
        if wanted and name not in wanted:
            continue
        layout = draw.new_layout()
        cell = primitives.build(layout, record)
        layout.write(str(folder / f"{cell.name}.gds"))
        print(f"wrote {folder / cell.name}.gds")


try:
    main()
except (records.RecordError, NotImplementedError, ValueError, RuntimeError) as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
