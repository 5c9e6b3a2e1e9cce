from .. import records
from . import caparray, cascode, mirror, pair, rings, rppd

BUILDERS = {
    records.RingPsub: rings.ring_psub,
    records.RingNwell: rings.ring_nwell,
    records.RppdSegment: rppd.rppd_segment,
    records.MirrorSimple: mirror.mirror_simple,
    records.MirrorCascoded: cascode.mirror_cascoded,
    records.PairInterdigitated: pair.pair_interdigitated,
    records.PairCommonCentroid: pair.pair_common_centroid,
    records.CapArray: caparray.cap_array,
}


def build(layout, record):
    builder = BUILDERS.get(type(record))
    if builder is None:
        raise NotImplementedError(f"{record.name}: no layout builder for {type(record).__name__}")
    return builder(layout, record)
