# Runs under KLayout's Python too, so it imports only the standard library.
import dataclasses
import math

from .. import kit
from . import RecordError, at_least, at_most, typed_fields

SIZES = ("small", "medium", "large")

VMIM_SPACE = 0.84          # space between Vmim in the kit's cmim PCell, its own figure and no tech-file rule

# A strip narrower than two Vmim columns gets a TopMetal1 plate below TM1.a, and the plates of a strip and of an outer
# unit 1.70 um apart break TM1.b.
STRIP_WIDTH = 2.40
STRIP_SPACE = 1.73
DUMMIES = ("unit", "strip")


@dataclasses.dataclass(frozen=True)
class RppdSegment:
    name: str
    w: float                # stripe width, um
    l: float                # stripe length between the heads, um
    segments: int           # stripes in series

    def check(self):
        at_least(self, "w", kit.rule("rppd_minW"))
        at_least(self, "l", kit.rule("rppd_minL"))
        at_most(self, "w", kit.rule("rppd_maxW"))
        at_most(self, "l", kit.rule("rppd_maxL"))
        at_least(self, "segments", 1)


@dataclasses.dataclass(frozen=True)
class RingPsub:
    name: str
    width: float            # inner box, um
    height: float

    def check(self):
        at_least(self, "width", kit.rule("Act_a"))
        at_least(self, "height", kit.rule("Act_a"))


@dataclasses.dataclass(frozen=True)
class MirrorSimple:
    name: str
    polarity: str           # n or p
    w: float                # one finger, um
    l: float
    fingers: int            # fingers an island, even, so every island ends on a source
    islands: int            # islands of the input device
    ratio: int              # output islands for each input island
    fold: int = 1           # rows of islands, a tie bar between each two
    dummy: str = "island"   # end dummies: "island", drawn as an island, or "finger", one finger of the same w and l

    @property
    def device(self):
        return {"n": "nmosHV", "p": "pmosHV"}[self.polarity]

    @property
    def model(self):
        return {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}[self.polarity]

    @property
    def rows(self):
        """Island letters of each row, bottom row first: D dummy, A input, B output.

        The A and B letters of one long row, centred where the counts allow, are cut into fold equal rows, each between
        two dummies. Where that long row reads the same backwards, the rows turned by 180 degrees read the same, so
        both sides share their centre in x and y.
        """
        letters = mirror_order(self.islands, self.islands * self.ratio)
        size = len(letters) // self.fold
        return ["D" + letters[start:start + size] + "D" for start in range(0, len(letters), size)]

    @property
    def order(self):
        """Island letters of every row, bottom row first, as the netlist numbers the devices."""
        return "".join(self.rows)

    @property
    def dummy_fingers(self):
        return {"island": self.fingers, "finger": 1}[self.dummy]

    def check(self):
        if self.polarity not in ("n", "p"):
            raise RecordError(f"{self.name}: polarity must be 'n' or 'p', not {self.polarity!r}")
        _mos_size(self, self.device, "w", "l")
        _even_fingers(self)
        at_least(self, "islands", 1)
        at_least(self, "ratio", 1)
        at_least(self, "fold", 1)
        total = self.islands * (1 + self.ratio)
        if total % self.fold:
            raise RecordError(f"{self.name}: fold = {self.fold} must divide the {total} islands of A and B, "
                              f"so that every row holds as many")
        if self.dummy not in ("island", "finger"):
            raise RecordError(f"{self.name}: dummy must be 'island' or 'finger', not {self.dummy!r}")


@dataclasses.dataclass(frozen=True)
class PairInterdigitated:
    name: str
    w: float                # one finger, um
    l: float
    fingers: int            # fingers an island, even
    islands: int            # islands of each side
    dummies: int            # dummy islands at each end

    device = "nmosHV"
    model = "sg13_hv_nmos"

    @property
    def order(self):
        """D dummy, A and B the two sides, in ABBA order."""
        return "D" * self.dummies + interdigitated(self.islands) + "D" * self.dummies

    @property
    def rows(self):
        return [self.order]

    def check(self):
        _mos_size(self, self.device, "w", "l")
        _even_fingers(self)
        at_least(self, "islands", 1)
        at_least(self, "dummies", 1)


@dataclasses.dataclass(frozen=True)
class PairCommonCentroid:
    name: str
    w: float                # one finger, um
    l: float
    fingers: int            # fingers an island, even
    islands: int            # islands of each side in each of the two matched rows

    device = "nmosHV"
    model = "sg13_hv_nmos"

    @property
    def rows(self):
        """Island letters, top row first: a dummy row, ABBA, BAAB, a dummy row, each row with a dummy column at both ends."""
        upper = interdigitated(self.islands)
        lower = upper.translate(str.maketrans("AB", "BA"))
        dummies = "D" * (len(upper) + 2)
        return [dummies, "D" + upper + "D", "D" + lower + "D", dummies]

    def check(self):
        _mos_size(self, self.device, "w", "l")
        _even_fingers(self)
        at_least(self, "islands", 1)


@dataclasses.dataclass(frozen=True)
class MirrorCascoded:
    name: str
    w: float                # mirror device, one finger, um
    l: float
    cascode_w: float        # cascode device, one finger, um
    cascode_l: float
    fingers: int            # fingers an island, even, in both rows
    islands: int            # islands of the input device in each row
    ratio: int              # output islands for each input island
    divide: int = 1         # input islands for each output island, with ratio 1

    device = "pmosHV"
    model = "sg13_hv_pmos"

    @property
    def outputs(self):
        """Islands of the output device in each row."""
        return self.islands * self.ratio // self.divide

    @property
    def order(self):
        """Island letters of both rows: D dummy, A input side, B output side."""
        return "D" + mirror_order(self.islands, self.outputs) + "D"

    def check(self):
        _mos_size(self, self.device, "w", "l")
        _mos_size(self, self.device, "cascode_w", "cascode_l")
        _even_fingers(self)
        at_least(self, "islands", 1)
        at_least(self, "ratio", 1)
        at_least(self, "divide", 1)
        if self.divide > 1 and self.ratio != 1:
            raise RecordError(f"{self.name}: ratio = {self.ratio} must be 1 when divide = {self.divide}")
        if self.islands % self.divide:
            raise RecordError(f"{self.name}: islands = {self.islands} must be a multiple of divide = {self.divide}")


@dataclasses.dataclass(frozen=True)
class RingNwell:
    name: str
    width: float            # inner box, um
    height: float

    def check(self):
        at_least(self, "width", kit.rule("Act_a"))
        at_least(self, "height", kit.rule("Act_a"))


@dataclasses.dataclass(frozen=True)
class CapArray:
    name: str
    unit: float             # side of one square MIM unit, um
    units: int              # units of each of A and B, four in each matched row
    dummy: str = "unit"     # the dummy ring: "unit", full units, or "strip", cmim strips
    strip: float = STRIP_WIDTH          # width of a dummy strip, um
    strip_space: float = STRIP_SPACE    # MIM space from a strip to the outer units, um

    device = "cmim"
    model = "cap_cmim"
    columns = "ABBABAAB"    # one side a column; reversed, with A and B exchanged, it reads the same

    @property
    def rows(self):
        """Unit letters, top row first: a dummy row, units / 4 matched rows, a dummy row, each row with a dummy at both ends."""
        matched = "D" + self.columns + "D"
        dummies = "D" * len(matched)
        return [dummies] + [matched] * (self.units // 4) + [dummies]

    @property
    def unit_ff(self):
        """Capacitance of one unit, fF, from the kit's area and edge figures."""
        return unit_capacitance(self.unit)

    def check(self):
        at_least(self, "unit", kit.rule("cmim_minLW"))
        at_most(self, "unit", kit.rule("cmim_maxLW"))
        area = round(self.unit ** 2, 6)
        if area < kit.rule("Mim_f") - 1e-9:
            raise RecordError(f"{self.name}: a unit of {area} um2 is below the minimum MIM area {kit.rule('Mim_f')} um2")
        if area > kit.rule("Mim_g") + 1e-9:
            raise RecordError(f"{self.name}: a unit of {area} um2 is above the maximum MIM area {kit.rule('Mim_g')} um2")
        plate = top_metal_width(self.unit)
        if plate < kit.rule("TM1_a") - 1e-9:
            raise RecordError(f"{self.name}: unit = {self.unit} gives a TopMetal1 plate of {plate:g} um, below TM1.a = {kit.rule('TM1_a')} um")
        limit = _si(kit.rule("cmim_maxC")) * 1e15
        if self.unit_ff > limit + 1e-9:
            raise RecordError(f"{self.name}: a unit of {self.unit_ff:.1f} fF is above the cmim maximum {limit:g} fF")
        at_least(self, "units", 4)
        if self.units % 4:
            raise RecordError(f"{self.name}: units = {self.units} must be a multiple of 4, the units of one side in a matched row")
        if self.dummy not in DUMMIES:
            raise RecordError(f"{self.name}: dummy must be one of {', '.join(map(repr, DUMMIES))}, not {self.dummy!r}")
        at_least(self, "strip", STRIP_WIDTH)
        at_least(self, "strip_space", STRIP_SPACE)


def unit_capacitance(side):
    """One square cmim unit of side um, in fF: the kit's area figure over the area and its edge figure along the edge."""
    area = _si(kit.rule("cmim_caspec")) * 1e15 / 1e12      # fF/um2
    edge = _si(kit.rule("cmim_cpspec")) * 1e15 / 1e6       # fF/um
    return area * side ** 2 + edge * 4 * side


def top_metal_width(side):
    """Width of the TopMetal1 plate that the kit's cmim PCell draws over a square unit of side um: the Vmim columns that
    fit at their pitch, less one space, and TV1.d beyond the outer Vmim on both sides."""
    pitch = kit.rule("TV1_a") + VMIM_SPACE
    columns = math.floor((side - 2 * kit.rule("Mim_d") + VMIM_SPACE) / pitch + kit.rule("epsilon1"))
    return round(columns * pitch - VMIM_SPACE + 2 * kit.rule("TV1_d"), 6)


def _si(value):
    """A figure of kit.rule in its SI unit. kit.rule gives every prefixed figure in micro units, as it gives lengths in um, so '8p' reads 8e-06."""
    return value * 1e-6


def mirror_order(inputs, outputs):
    """A and B letters of one mirror row, mirrored about the centre where both counts are even."""
    if inputs % 2 == 0 and outputs % 2 == 0:
        half = spread(inputs // 2, outputs // 2)
        return half + half[::-1]
    return spread(inputs, outputs)


def interdigitated(count):
    """count islands of A and of B: AB, ABBA, ABBAAB, ..."""
    return "".join("AB" if index % 2 == 0 else "BA" for index in range(count))


def spread(count_a, count_b):
    """count_a letters A and count_b letters B, each spread evenly along a row."""
    row, placed_a, placed_b = "", 0, 0
    for _ in range(count_a + count_b):
        if placed_b == count_b or placed_a < count_a and (placed_a + 0.5) / count_a <= (placed_b + 0.5) / count_b:
            row, placed_a = row + "A", placed_a + 1
        else:
            row, placed_b = row + "B", placed_b + 1
    return row


KINDS = {
    "rppd_segment": RppdSegment,
    "ring_psub": RingPsub,
    "ring_nwell": RingNwell,
    "mirror_simple": MirrorSimple,
    "mirror_simple_pmos": MirrorSimple,
    "mirror_cascoded": MirrorCascoded,
    "pair_interdigitated": PairInterdigitated,
    "pair_common_centroid": PairCommonCentroid,
    "cap_array": CapArray,
    "cap_array_strip": CapArray,
}

# Kinds that share a record class hold these fields to one value, so that a cell's name tells its polarity or its
# dummies. A field left out takes the kind's value.
FIXED = {
    "mirror_simple": {"polarity": "n"},
    "mirror_simple_pmos": {"polarity": "p"},
    "cap_array": {"dummy": "unit"},
    "cap_array_strip": {"dummy": "strip"},
}


def _mos_size(record, device, width, length):
    at_least(record, width, kit.rule(f"{device}_minW"))
    at_least(record, length, kit.rule(f"{device}_minL"))
    at_most(record, width, kit.rule(f"{device}_maxW"))
    at_most(record, length, kit.rule(f"{device}_maxL"))


def _even_fingers(record):
    at_least(record, "fingers", 2)
    if record.fingers % 2:
        raise RecordError(f"{record.name}: fingers = {record.fingers} must be even, so that every island ends on a source")


def make(kind, size, table):
    """One record from its TOML table, named KIND_SIZE, typed and within the kit's limits. A field with a default may be left out."""
    name = f"{kind}_{size}"
    if kind not in KINDS:
        raise RecordError(f"{name}: unknown kind {kind!r} (known: {', '.join(KINDS)})")
    if size not in SIZES:
        raise RecordError(f"{name}: unknown size {size!r} (known: {', '.join(SIZES)})")
    return make_record(kind, name, table)


def make_record(kind, name, table):
    """One record of a primitive kind under any name, with the checks of make."""
    if kind not in KINDS:
        raise RecordError(f"{name}: unknown kind {kind!r} (known: {', '.join(KINDS)})")
    if not isinstance(table, dict):
        raise RecordError(f"{name}: a record is a table of fields, not {table!r}")
    values = typed_fields(KINDS[kind], name, table)
    for field, value in FIXED.get(kind, {}).items():
        values.setdefault(field, value)
        if values[field] != value:
            raise RecordError(f"{name}: {field} = {values[field]!r}, but a {kind} record takes {field} = {value!r}")
    record = KINDS[kind](name=name, **values)
    record.check()
    return record
