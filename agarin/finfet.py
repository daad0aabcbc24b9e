"""Drain and source junction areas of an ASAP7 FinFET from its fin count, and device lines that carry them."""
import math

# junction geometry
# the ASAP7 cards leave CJS and CJSWS at the BSIM-CMG defaults, so a device has junction capacitance only
# through the ADEJ, ASEJ, PDEJ and PSEJ written here. Dimensions follow the ASAP7 design rule manual,
# sections 3.3 to 3.5: fin pitch 27 nm, contacted gate pitch 54 nm, gate length 20 nm.
# an inner region lies between two gates of the device and is 54 - 20 = 34 nm long. An end region runs
# 25 nm past the last gate, which is both the minimum extension of active past a gate and all that the
# 9 nm active-to-gate space leaves before the dummy gate one pitch away.
# fingers share their diffusion. A device is drawn with at most 3 fins a finger, the most that the kit's
# own 7.5-track cells put on a finger, so fingers = ceil(nfin / 3) with the fins spread evenly (a
# finger's width may then be a fractional mean). Once the finger count is even the drain has 27 nm of
# perimeter a fin whatever the limit, so the limit matters only for small devices and for sources.
# with an even finger count the drain takes the inner regions between alternate gates and the source
# the rest, both ends included. With an odd count each takes one end.
# a region's area is its width (fins x fin pitch) times its length. Its perimeter is two fin pitches a
# fin (the region's two long sides), and its ends are not counted.
FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
GATE_LENGTH = 20e-9
INNER_LENGTH = GATE_PITCH - GATE_LENGTH
END_LENGTH = 25e-9
FINS_A_FINGER = 3
JUNCTION_WORDS = ("adej", "asej", "pdej", "psej")


def geometry_text():
    """One line of the geometry behind the junction areas, for a netlist's header."""
    return (f"fin pitch {FIN_PITCH * 1e9:g} nm, gate pitch {GATE_PITCH * 1e9:g} nm, gate {GATE_LENGTH * 1e9:g} nm, "
            f"{INNER_LENGTH * 1e9:g} nm of diffusion between gates and {END_LENGTH * 1e9:g} nm past the last, "
            f"at most {FINS_A_FINGER} fins a finger, diffusion shared between fingers")


class FinfetError(ValueError):
    pass


def fingers(nfin):
    return math.ceil(nfin / FINS_A_FINGER)


def junction_areas(nfin):
    """ADEJ and ASEJ in m2, PDEJ and PSEJ in m, for a device of nfin fins."""
    if isinstance(nfin, bool) or not isinstance(nfin, int) or nfin < 1:
        raise FinfetError(f"no whole fin count: {nfin!r}")
    count = fingers(nfin)
    width = nfin / count * FIN_PITCH
    drain_inner = count // 2
    drain_ends = count % 2
    source_inner = count - 1 - drain_inner
    source_ends = 2 - drain_ends
    drain_length = drain_inner * INNER_LENGTH + drain_ends * END_LENGTH
    source_length = source_inner * INNER_LENGTH + source_ends * END_LENGTH
    return {"adej": width * drain_length, "asej": width * source_length,
            "pdej": 2 * width * (drain_inner + drain_ends), "psej": 2 * width * (source_inner + source_ends)}


def junction_settings(nfin):
    areas = junction_areas(nfin)
    return " ".join(f"{word}={areas[word]:.5g}" for word in JUNCTION_WORDS)


def settings(line):
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in line.split() if "=" in word}


def fin_count(line):
    """The fin count of a FinFET line (N name d g s b model nfin=... l=...)."""
    positional = [word for word in line.split() if "=" not in word]
    if len(positional) != 6 or not positional[0].lower().startswith("n") \
            or not positional[5].lower().startswith(("nmos_", "pmos_")):
        raise FinfetError(f"cannot read FinFET line: {line}")
    nfin = settings(line).get("nfin", "")
    if not nfin.isdigit() or int(nfin) < 1:
        raise FinfetError(f"{positional[0]} has no whole fin count: {line}")
    return int(nfin)


def with_junctions(line):
    """The FinFET line with its four junction values appended. A line that gives all four keeps them."""
    nfin = fin_count(line)
    given = [word for word in JUNCTION_WORDS if word in settings(line)]
    if len(given) == len(JUNCTION_WORDS):
        return line
    if given:
        raise FinfetError(f"{line.split()[0]} gives {', '.join(given)} but not all four junction values")
    return f"{line} {junction_settings(nfin)}"
