"""xhigh_po copy with the kit's temperature coefficients, as text and in ngspice."""
import shutil
import subprocess

import pytest

from lacus import corners, kit_resistor, spice

CELL = """* filter part
.subckt part vp vcm ct vss
XR1 vp vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=4.1 $ Rp, sky130_fd_pr__res_xhigh_po_0p69 in a comment
XR2 ct ctf vss sky130_fd_pr__res_xhigh_po_0p35 l=3.6
XR3 ctf vss vss sky130_fd_pr__res_high_po_0p69 l=2.44 $ another kind stays
XR4 a b vss sky130_fd_pr__res_xhigh_po w=1.41 l=10
* XR5 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=1 commented out
.ends part
"""

# body law of the kit's resbody model at the typical sheet of 2000 ohm
TC1 = -1.47e-3 - 5e-7 * 2000.0
TC2 = 2.7e-6


def body_factor(celsius):
    delta = celsius - 25.0
    return 1 + TC1 * delta + TC2 * delta**2


def test_instances_point_at_the_copy():
    print("kit resistor: every xhigh_po instance renamed, the rest kept")
    text, includes = kit_resistor.point_at_copy(CELL)
    lines = text.splitlines()
    assert lines[2] == ("XR1 vp vcm vss lacus_kit_xhigh_po_0p69 l=4.1 $ Rp, sky130_fd_pr__res_xhigh_po_0p69 "
                        "in a comment")
    assert lines[3] == "XR2 ct ctf vss lacus_kit_xhigh_po_0p35 l=3.6"
    assert lines[4] == CELL.splitlines()[4]
    assert lines[5] == "XR4 a b vss lacus_kit_xhigh_po w=1.41 l=10"
    assert lines[6] == CELL.splitlines()[6]
    assert includes == [kit_resistor.COPY]
    assert kit_resistor.COPY.exists()


def test_netlist_without_xhigh_po_needs_no_include():
    print("kit resistor: a netlist without xhigh_po, and one already converted")
    plain = "XR1 a b vss sky130_fd_pr__res_high_po_0p69 l=2\n"
    assert kit_resistor.point_at_copy(plain) == (plain, [])
    converted = kit_resistor.point_at_copy(CELL)[0]
    assert kit_resistor.point_at_copy(converted) == (converted, [])


def test_stand_in_text_includes_the_copy():
    print("kit resistor: stand-in netlist ends with the copy's include")
    text = kit_resistor.with_kit_coefficients(CELL)
    assert text.rstrip().endswith(f".include {kit_resistor.COPY}")
    assert "sky130_fd_pr__res_xhigh_po_0p35 l" not in text


def test_copy_defines_no_kit_name():
    print("kit resistor: the copy redefines no kit subcircuit")
    copy = kit_resistor.COPY.read_text()
    defined = [line.split()[1] for line in copy.splitlines() if line.lower().startswith(".subckt")]
    assert sorted(defined) == sorted(kit_resistor.RENAMES.values())


@pytest.mark.parametrize("line", [
    "XR1 vp vss sky130_fd_pr__res_xhigh_po_0p69 l=4.1",
    "XR1 vp vcm vss extra sky130_fd_pr__res_xhigh_po_0p69 l=4.1",
    "XR1 vp vcm vss sky130_fd_pr__res_xhigh_po_0p50 l=4.1",
    "XR1 vp vcm vss l=4.1 sky130_fd_pr__res_xhigh_po_0p69",
    "R1 vp vcm sky130_fd_pr__res_xhigh_po_0p69 l=4.1",
    ".subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub",
])
def test_garbled_instance_fails(line):
    print(f"kit resistor: refused {line!r}")
    with pytest.raises(ValueError):
        kit_resistor.point_at_copy(f"* cell\n{line}\n")


def test_continuation_and_wrong_type_fail():
    print("kit resistor: continuation line and a non-text input")
    with pytest.raises(ValueError):
        kit_resistor.point_at_copy("XR1 vp vcm vss\n+ sky130_fd_pr__res_xhigh_po_0p69 l=4.1\n")
    with pytest.raises(TypeError):
        kit_resistor.point_at_copy(None)


def resistances(tmp_path):
    """Kit and copy resistances at -40, 25 and 125 C, from one small ngspice run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    cases = {"rp": ("0p69", 4.1), "long": ("0p35", 50.0)}
    lines = ["* xhigh_po kit against copy", f".include {tmp_path / 'header.spice'}", f".include {kit_resistor.COPY}"]
    for name, (width, length) in cases.items():
        lines += [f"I{name}_kit 0 {name}_kit 1u",
                  f"X{name}_kit {name}_kit 0 0 sky130_fd_pr__res_xhigh_po_{width} l={length}",
                  f"I{name}_copy 0 {name}_copy 1u",
                  f"X{name}_copy {name}_copy 0 0 lacus_kit_xhigh_po_{width} l={length}"]
    nodes = " ".join(f"v({name}_{reading})" for name in cases for reading in ("kit", "copy"))
    lines += [".control", "foreach celsius -40 25 125", "option temp=$celsius", "op",
              f"print {nodes}", "end", ".endc", ".end"]
    (tmp_path / "header.spice").write_text(corners.header_text("tt"))
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    (tmp_path / "kit.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "kit.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = {}
    for name in cases:
        for reading in ("kit", "copy"):
            column = [float(line.split("=")[1]) for line in result.stdout.splitlines()
                      if line.startswith(f"v({name}_{reading}) =")]
            assert len(column) == 3, f"ngspice printed {len(column)} values of {name} {reading}"
            found[name, reading] = dict(zip((-40, 25, 125), (1e6 * volts for volts in column)))
    return found


def test_copy_follows_the_kit_law_in_ngspice(tmp_path):
    print("kit resistor: copy against kit at -40, 25 and 125 C in ngspice")
    found = resistances(tmp_path)

    # equal at tnom
    for name in ("rp", "long"):
        assert found[name, "copy"][25] == pytest.approx(found[name, "kit"][25], rel=1e-6)

    # the kit's body reads flat in ngspice
    assert found["long", "kit"][-40] == pytest.approx(found["long", "kit"][125], rel=0.01)

    # the copy's body moves by the kit's factor, heads included for Rp's size
    for celsius in (-40, 125):
        ratio = found["long", "copy"][celsius] / found["long", "kit"][celsius]
        assert ratio == pytest.approx(body_factor(celsius), rel=0.003)
    assert body_factor(-40) == pytest.approx(1.172, abs=0.001)
    assert body_factor(125) == pytest.approx(0.780, abs=0.001)
    rp_span = found["rp", "copy"][125] / found["rp", "copy"][-40]
    assert rp_span == pytest.approx(body_factor(125) / body_factor(-40), rel=0.02)
    assert rp_span < 0.70
