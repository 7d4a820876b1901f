"""ngspice raw files through spicelib's RawRead."""

import numpy as np
from spicelib import RawRead, SpiceReadException


class RawFileError(Exception):
    pass


def read(path):
    """Plot name and every vector of one real ngspice raw file (binary or ascii), as
    (plot, [(lower-case name, values)]) in the file's order. Names may repeat and may hold spaces."""
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    except OSError as error:
        raise RawFileError(f"can't read {path}: {error}") from error
    except (SpiceReadException, ValueError, KeyError, IndexError, UnicodeDecodeError) as error:
        raise RawFileError(f"{path}: not a readable raw file: {error!r}") from error

    # RawRead takes a header cut before its data as a file with no vectors, so the header's
    # counts are checked against what was read.
    try:
        variables = int(raw.get_raw_property("No. Variables"))
        points = int(raw.get_raw_property("No. Points"))
        flags = raw.get_raw_property("Flags").lower()
        plot = raw.get_raw_property("Plotname").strip().lower()
    except (KeyError, ValueError, AttributeError) as error:
        raise RawFileError(f"{path}: not an ngspice raw file") from error
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data, where real data was expected")
    names = raw.get_trace_names()
    if variables == 0 or len(names) != variables:
        raise RawFileError(f"{path}: {len(names)} vectors where the header lists {variables}")

    vectors = []
    for index, name in enumerate(names):
        wave = np.asarray(raw.get_trace(index).get_wave(0), dtype=float)
        if wave.shape != (points,):
            raise RawFileError(f"{path}: {name} has {wave.size} points where the header lists {points}")
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: values of {name} that are not finite")
        vectors.append((name.lower(), wave))
    return plot, vectors
