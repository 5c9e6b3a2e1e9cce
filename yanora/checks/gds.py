from pathlib import Path

import klayout.db as kdb


def open_cell(path, cell_name, error=RuntimeError):
    """The layout and cell of a GDS file. A missing, empty or unreadable file, a missing cell and a cell with no shapes
    raise error, as a check that cannot read its input never passes.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise error(f"{path}: the file is empty")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: cannot be read as GDS ({str(problem).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(f"{path}: has no cell {cell_name}")
    if cell.bbox().empty():
        raise error(f"{path}: the cell {cell_name} holds no shapes")
    return layout, cell
