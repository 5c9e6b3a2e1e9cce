import json
import sys
from pathlib import Path

# KLayout's own Python does not see the repository, so it goes on the path here.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from yanora import records  # noqa: E402
from yanora.layout import draw, primitives  # noqa: E402

PREFIX = "outline"


def outline(entry):
    """Width and height in um of the bounding box of one record's cell, drawn into a layout of its own."""
    kind = getattr(records, entry["class"], None)
    if not isinstance(kind, type) or not hasattr(kind, "__dataclass_fields__"):
        raise ValueError(f"no record class {entry['class']} in yanora.records")
    record = kind(**entry["fields"])
    record.check()
    layout = draw.new_layout()
    box = primitives.build(layout, record).dbbox()
    if box.empty():
        raise ValueError("the builder drew nothing")
    return round(box.width(), 6), round(box.height(), 6)


def main():
    entries = json.loads(Path(globals()["batch"]).read_text())
    for index, entry in enumerate(entries):
        found = {"index": index, "name": entry["fields"]["name"]}

        # A builder may raise anything, and the record's failure is reported on its own line.
        try:
            found["width"], found["height"] = outline(entry)
        except Exception as error:
            message = str(error).removeprefix(f"{found['name']}: ")
            found["error"] = f"{message} ({type(error).__name__})"
        print(PREFIX, json.dumps(found), flush=True)


try:
    main()
except (OSError, ValueError, KeyError, TypeError) as error:
    print(f"error: cannot read the records: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
