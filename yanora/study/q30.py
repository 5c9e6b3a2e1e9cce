import re
import tomllib
from pathlib import Path

from .. import netlist, records
from .common import StudyError

# THE Q = 30 STUDY COPY
# gm4 and gm5 divide their pair's current by 30 instead of 10, so both fall to a third and the filter's Q before
# enhancement rises from 10 to about 29 with its gain near 0 dB. The pair, tails, cascodes and the loop OTAs are
# the filter's own, so the loop lags exactly as in the filter.
DIVIDE = 30
SCALED = ("ota_gain", "ota_damping")
INCLUDES = ("ota_bias", "ota_loop", "ota_gain", "ota_damping", "bandpass")
NOTE = f"# A study copy of design/ota.toml whose gain and damping loads divide by {DIVIDE}, written by yanora.study.q30\n"


def copy_text(text):
    """design/ota.toml's text with the load of each scaled cell dividing by DIVIDE over DIVIDE diode islands."""
    tables = tomllib.loads(text)
    for cell in SCALED:
        load = tables.get(cell, {}).get("load")
        if not load or "divide" not in load or "islands" not in load:
            raise StudyError(f"the OTA records hold no [{cell}.load] with islands and divide")
        if load["islands"] != load["divide"]:
            raise StudyError(f"[{cell}.load] has {load['islands']} islands for divide = {load['divide']}; the copy "
                             f"takes a diode island for each step of the division")
        heading = re.search(rf"^\[{re.escape(cell)}\.load\]\s*$", text, re.M)
        end = re.search(r"^\[", text[heading.end():], re.M)
        stop = heading.end() + (end.start() if end else len(text[heading.end():]))
        body = text[heading.end():stop]
        for field in ("islands", "divide"):
            body, count = re.subn(rf"^{field}[ \t]*=[ \t]*\d+[ \t]*$", f"{field} = {DIVIDE}", body, flags=re.M)
            if count != 1:
                raise StudyError(f"[{cell}.load] sets {field} {count} times, not once")
        text = text[:heading.end()] + body + text[stop:]
    return NOTE + text


def build(folder, ota=records.OTA, bandpass=records.BANDPASS):
    """Write the copy's records and cells into folder; returns the cell files that a filter bench includes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = Path(ota).read_text()
    except OSError as error:
        raise StudyError(f"{ota}: cannot read ({error.strerror})") from None
    design = folder / "ota_q30.toml"
    design.write_text(copy_text(text))
    cells = folder / "cells"
    if netlist.main([str(cells), "--ota", str(design), "--bandpass", str(bandpass)]) != 0:
        raise StudyError(f"the netlist of the Q = 30 copy failed for {design}")
    for cell in SCALED:
        loaded = records.load_ota(design)[cell].parts["load"]
        if loaded.divide != DIVIDE:
            raise StudyError(f"{design}: {cell} divides by {loaded.divide}, not {DIVIDE}")
    return [cells / f"{name}.spice" for name in INCLUDES]
