"""Parameter sets of the primitives, checked against the kit's bounds."""

from kiebit.params.caparray import CapArrayParams, load_caparray, validate_caparray
from kiebit.params.common import load_table
from kiebit.params.errors import ParamError
from kiebit.params.mirror import MirrorParams, load_mirror, validate_mirror
from kiebit.params.pair import PairParams, load_pair, validate_pair
from kiebit.params.pnparray import PnpArrayParams, load_pnparray, validate_pnparray
from kiebit.params.resarray import ResArrayParams, load_resarray, validate_resarray
from kiebit.params.ring import RingParams, load_ring, validate_ring

KINDS = {"pair": validate_pair, "mirror": validate_mirror, "resarray": validate_resarray,
         "caparray": validate_caparray, "pnparray": validate_pnparray, "ring": validate_ring}


def load_kind(path):
    """The kind field of a file and its parameter set, of that kind."""
    data = load_table(path)
    kind = data.get("kind")
    if kind not in KINDS:
        raise ParamError(str(data.get("name", path)), "kind", f"{kind!r} is not one of {', '.join(KINDS)}")
    return kind, KINDS[kind](data)


def load(path):
    """The parameter set in a file, of the kind that its kind field names."""
    return load_kind(path)[1]


__all__ = ["CapArrayParams", "ParamError", "MirrorParams", "PairParams", "PnpArrayParams", "ResArrayParams",
           "RingParams", "load", "load_caparray", "load_kind", "load_mirror", "load_pair", "load_pnparray",
           "load_resarray", "load_ring", "validate_caparray", "validate_mirror", "validate_pair", "validate_pnparray",
           "validate_resarray", "validate_ring"]
