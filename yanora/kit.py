# Runs under KLayout's Python too, so it imports only the standard library.
import functools
import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"

TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
KLAYOUT_PATH = "libs.tech/klayout"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
MODELS = "libs.tech/ngspice/models"


class KitError(Exception):
    pass


def root(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(pdk_root) / kit
    if not folder.is_dir():
        raise KitError(f"kit folder {folder} does not exist (PDK_ROOT={pdk_root}, kit {kit})")
    return folder


def path(relative, kit=KIT):
    found = root(kit) / relative
    if not found.exists():
        raise KitError(f"kit file {found} does not exist")
    return found


@functools.lru_cache(maxsize=None)
def _tech_params(kit):
    source = path(TECH_JSON, kit)
    try:
        return json.loads(source.read_text())["techParams"]
    except (ValueError, KeyError) as error:
        raise KitError(f"{source} has no readable techParams: {error}") from None


def rule(name, kit=KIT):
    """A rule or device limit in um, such as 'Cnt_a' or 'rppd_minW'."""
    params = _tech_params(kit)
    if name not in params:
        raise KitError(f"rule {name} is not in {root(kit) / TECH_JSON}")
    value = params[name]
    if isinstance(value, str):
        match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([munp]?)\s*", value)
        if not match:
            raise KitError(f"rule {name} = {value!r} in {root(kit) / TECH_JSON} is not a length")
        scale = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}[match[2]]
        return round(float(match[1]) * scale, 6)
    return float(value)


@functools.lru_cache(maxsize=None)
def _layers(kit):
    source = path(LAYER_PROPERTIES, kit)
    text = source.read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        where = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and where:
            found[name[1].strip()] = (int(where[1]), int(where[2]))
    if not found:
        raise KitError(f"{source} names no layers")
    return found


def layer(name, purpose="drawing", kit=KIT):
    """(GDS layer, datatype) of a kit layer, such as layer('Metal1', 'pin')."""
    key = f"{name}.{purpose}"
    layers = _layers(kit)
    if key not in layers:
        raise KitError(f"layer {key} is not in {root(kit) / LAYER_PROPERTIES}")
    return layers[key]


def grid(kit=KIT):
    return rule("grid", kit)
