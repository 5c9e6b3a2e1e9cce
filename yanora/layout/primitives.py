from .. import records
from . import mirror, rings, rppd

BUILDERS = {
    records.RingPsub: rings.ring_psub,
    records.RppdSegment: rppd.rppd_segment,
    records.MirrorSimple: mirror.mirror_simple,
}


def build(layout, record):
    builder = BUILDERS.get(type(record))
    if builder is None:
        raise NotImplementedError(f"{record.name}: no layout builder for {type(record).__name__}")
    return builder(layout, record)
