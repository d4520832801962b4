"""Parameter sets of the primitives, checked against the kit's bounds."""

from kiebit.params.errors import ParamError
from kiebit.params.pair import PairParams, load_pair

__all__ = ["ParamError", "PairParams", "load_pair"]
