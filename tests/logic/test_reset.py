"""Reset test of lacus_ctrl: no output may be unknown once rst_n has been low."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from logic_bench import INPUTS, OUTPUTS, PERIOD_PS, record

AFTER_RELEASE = 200


def unknown_bits(dut):
    """Output bits that read X or Z, by name."""
    found = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        for position, bit in enumerate(reversed(text)):
            if bit.upper() not in "01":
                found.add(f"{name}[{position}]")
    return found


@cocotb.test()
async def reset_outputs(dut):
    """Outputs known in reset with every input floating, and for 200 periods after release."""
    print("case reset_outputs: inputs floating while rst_n is low", flush=True)
    unknown = set()
    dut.rst_n.value = 0
    Clock(dut.ref_clk, PERIOD_PS, unit="ps").start(start_high=False)

    # Check in reset with the inputs floating
    for _ in range(4):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ps")
        unknown |= unknown_bits(dut)
    record("reset_outputs", "outputs known in reset, inputs floating", not unknown, " ".join(sorted(unknown)))

    # Drive the inputs and release
    for name in INPUTS:
        getattr(dut, name).value = 0
    await Timer(PERIOD_PS // 2, unit="ps")
    dut.rst_n.value = 1
    after = set()
    for _ in range(AFTER_RELEASE):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ps")
        after |= unknown_bits(dut)
    record("reset_outputs", "outputs known after release", not after, " ".join(sorted(after)))
    unknown |= after
    record("reset_outputs", "unknown output bits", not unknown, f"{len(unknown)} bits", unknown_outputs=len(unknown))
