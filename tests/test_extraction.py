# ------------------------------------------------------------------------------
# test_extraction.py : junction areas of the extracted cell array
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "array_core.spice"
CASES = ROOT / "tests" / "cases" / "extraction"

# The largest diffusion drawn in the array is the contacted end of a 1 um finger
# of the row stacks: 0.11 um from gate to contact (Cnt.f), a 0.16 um contact
# (Cnt.a) and 0.07 um of active beyond it (Cnt.c). The bit cell's devices are at
# most 0.30 um wide. Magic gives a larger junction only to a device whose two
# diffusions lie on one net, where the whole net's area lands on one terminal.
WIDEST_FINGER_UM = 1.0
CONTACTED_END_UM = 0.11 + 0.16 + 0.07
LARGEST_DIFFUSION_UM2 = WIDEST_FINGER_UM * CONTACTED_END_UM

# Magic prints six significant digits
ROUNDING_UM2 = 1e-6

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class ExtractionError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def logical_lines(path):
    """(line number, text) with continuation lines joined."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def junctions(path):
    """(device, its nets, terminal, area in um2) for the source and drain of every device."""
    found = []
    for number, text in logical_lines(path):
        fields = text.split()
        kind = fields[0][0].upper()
        where = f"{path}:{number}"
        if kind == "." and fields[0].lower() in (".subckt", ".ends"):
            continue
        if kind == "C":
            if len(fields) != 4:
                raise ExtractionError(f"{where}: capacitor without two nets and a value: {text}")
            spice_number(fields[3])
            continue
        if kind != "X" or len(fields) < 7:
            raise ExtractionError(f"{where}: unparsed line: {text}")

        # X name drain gate source bulk model key=value ...
        parameters = {}
        for field in fields[6:]:
            key, equals, value = field.partition("=")
            if not equals or not value:
                raise ExtractionError(f"{where}: unparsed parameter {field!r}")
            parameters[key.lower()] = value
        for terminal in ("as", "ad"):
            if terminal not in parameters:
                raise ExtractionError(f"{where}: device {fields[0]} has no {terminal}")
            area_um2 = spice_number(parameters[terminal]) * 1e12
            found.append((fields[0], " ".join(fields[1:5]), terminal, area_um2))
    if not found:
        raise ExtractionError(f"{path}: no devices")
    return found


def oversized(path):
    """Junctions above the largest drawn diffusion, largest first."""
    over = [entry for entry in junctions(path) if entry[3] > LARGEST_DIFFUSION_UM2 + ROUNDING_UM2]
    return sorted(over, key=lambda entry: entry[3], reverse=True)


# ------------------------------------------------------------------------------
# The extracted array
# ------------------------------------------------------------------------------
def test_extracted_array_has_no_oversized_junction():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing; run make pex first")
    over = oversized(EXTRACTED)
    listing = "; ".join(f"{name} ({nets}) {terminal}={area:.4f} um2" for name, nets, terminal, area in over[:5])
    assert not over, (f"{len(over)} junctions above the largest drawn diffusion of "
                      f"{LARGEST_DIFFUSION_UM2:.2f} um2, largest: {listing}")


# ------------------------------------------------------------------------------
# Known cases
# ------------------------------------------------------------------------------
HEADER = "* case, extracted by Magic\n.subckt case BL WL VDDC VSSC VSS\n"
FOOTER = ".ends case\n"
PULL_DOWN = "X{index} q qb VSSC VSS sg13_lv_nmos ad={ad} pd=1.28u as={area} ps=1.28u w=0.3u l=0.13u pre_layout=0\n"
STACK = "X{index} VSSC STACK_N VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as={area} ps=2.68u w=1u l=0.13u pre_layout=0\n"
WIRE = "Cw{index} q VSS 9.168e-17\n"


def write_case(name, body):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / name
    path.write_text(HEADER + body + FOOTER)
    return path


def test_case_at_the_largest_drawn_diffusion_passes():
    body = (PULL_DOWN.format(index=0, area="0.102p", ad="56.25f")
            + STACK.format(index=1, area="0.34p")
            + WIRE.format(index=0))
    path = write_case("passing.spice", body)
    assert oversized(path) == []
    areas = sorted(entry[3] for entry in junctions(path))
    assert areas == pytest.approx([0.05625, 0.102, 0.19, 0.34], abs=1e-9)


def test_case_just_above_the_largest_drawn_diffusion_fails():
    path = write_case("just_above.spice", STACK.format(index=0, area="0.35p"))
    assert [(entry[0], entry[2]) for entry in oversized(path)] == [("X0", "as")]


@pytest.mark.parametrize("order", ["as_first", "ad_first"])
def test_case_with_oversized_junctions_names_both_worst_first(order):
    on_source = PULL_DOWN.format(index=0, area="18.4658p", ad="0.102p")
    on_drain = PULL_DOWN.format(index=1, area="0.102p", ad="10.7976p")
    devices = [on_source, on_drain] if order == "as_first" else [on_drain, on_source]
    path = write_case(f"oversized_{order}.spice", "".join(devices) + STACK.format(index=2, area="0.34p"))
    over = oversized(path)
    assert [(entry[0], entry[2]) for entry in over] == [("X0", "as"), ("X1", "ad")]
    assert over[0][3] == pytest.approx(18.4658, abs=1e-6)
    assert over[1][3] == pytest.approx(10.7976, abs=1e-6)


def test_case_with_a_garbled_line_fails():
    body = (PULL_DOWN.format(index=0, area="0.102p", ad="56.25f")
            + "X1 q qb VSSC VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.1O2p ps=1.28u w=0.3u l=0.13u\n")
    path = write_case("garbled.spice", body)
    with pytest.raises(ExtractionError, match="not a number"):
        oversized(path)


def test_case_without_devices_fails():
    path = write_case("no_devices.spice", WIRE.format(index=0))
    with pytest.raises(ExtractionError, match="no devices"):
        oversized(path)


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        oversized(CASES / "absent.spice")
