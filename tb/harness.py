# ============================================================================
# tb/harness.py : cocotb driver of the logic with its twin
# ============================================================================
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from fanburst import loop

CLOCK_NS   = 3.2
PI_KEYS    = ("pi_d0", "pi_e0", "pi_d1", "pi_e1")
COMPARED   = PI_KEYS + ("c", "f", "ctle_code", "locked", "timed_out", "cal_failed", "state",
                        "prbs_errors")


class Mismatch(AssertionError):
    pass


# ----------------------------------------------------------------------------
# Stream map
# ----------------------------------------------------------------------------

def to_deser(word):
    """Time-ordered word to the deser bus: cell n = 4p + s, q_j on bit 4n + j."""
    bus = 0
    for n in range(8):
        for j in range(4):
            bus |= ((word >> (8 * j + n)) & 1) << (4 * n + j)
    return bus


def decode(quadrant, weight):
    """Interpolator code from its quadrant bits and reflected weight."""
    return 32 * quadrant + (weight if quadrant % 2 == 0 else 31 - weight)


# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

class Harness:
    def __init__(self, dut):
        self.dut = dut
        self.cycles = 0
        self.twin = None
        self.mismatches = []
        self.reset_level = 1
        self.port = (0, 0, 0)

    async def start(self, registers=None):
        """Clock, reset and register writes, then a twin in the same state."""
        dut = self.dut
        cocotb.start_soon(Clock(dut.clock, CLOCK_NS, unit="ns").start())
        self.reset_level = 1
        for _ in range(4):
            await self.cycle()
        self.reset_level = 0
        self.cycles = 0

        registers = dict(registers or {})
        for name, value in registers.items():
            if name == "ctle_table":
                for channel, code in enumerate(value):
                    await self.write(loop.CTLE_TABLE_ADDRESS + channel, code)
            else:
                address, lowest, _, _ = loop.FIELDS[name]
                if address == 0x01:
                    other = "override" if name == "calibrate" else "calibrate"
                    both = {name: value, other: registers.get(other, 0)}
                    await self.write(0x01, both["calibrate"] | (both["override"] << 1))
                else:
                    await self.write(address, value << lowest)

        self.twin = loop.Loop(registers)
        for _ in range(self.cycles):
            self.twin.step(0, 0)
        return self.outputs()

    # ------------------------------------------------------------------------
    # Cycles
    # ------------------------------------------------------------------------

    async def cycle(self, data=0, edge=0, burst_start=0):
        """One word-clock edge on the RTL and on the twin; returns the RTL's
        outputs and records every field in which the twin differs."""
        dut = self.dut
        await FallingEdge(dut.clock)
        address, write, value = self.port
        dut.reset.value = self.reset_level
        dut.deser_data.value = to_deser(data)
        dut.deser_edge.value = to_deser(edge)
        dut.burst_start.value = burst_start
        dut.reg_address.value = address
        dut.reg_write.value = write
        dut.reg_write_data.value = value
        taken = write and int(dut.word_clock_out.value) == 0
        await RisingEdge(dut.clock)
        await ReadOnly()
        result = self.outputs()
        self.cycles += 1

        if self.twin is not None:
            if taken:
                self._twin_write(address, value)
            expected = self.twin.step(data, edge, burst_start)
            wrong = {key: (result[key], expected[key]) for key in COMPARED if result[key] != expected[key]}
            if wrong and len(self.mismatches) < 10:
                self.mismatches.append((self.cycles, wrong))
        return result

    def outputs(self):
        dut = self.dut
        result = {}
        for key in PI_KEYS:
            result[key] = decode(int(getattr(dut, f"{key}_s").value), int(getattr(dut, f"{key}_w").value))
        result["c"] = int(dut.u_pi_outputs.out_c.value)
        result["f"] = int(dut.u_pi_outputs.out_f.value)
        result["ctle_code"] = int(dut.ctle_code.value)
        result["locked"] = int(dut.locked.value)
        result["timed_out"] = int(dut.timed_out.value)
        result["cal_failed"] = int(dut.cal_failed.value)
        result["state"] = int(dut.u_burst_sequencer.state.value)
        result["prbs_errors"] = int(dut.u_prbs7_checker.error_count.value)
        return result

    def check_twin(self):
        if self.mismatches:
            raise Mismatch(f"twin differs from the RTL, first at cycle {self.mismatches[0][0]}: "
                           f"{self.mismatches[0][1]}")

    # ------------------------------------------------------------------------
    # Register port
    # ------------------------------------------------------------------------

    def _twin_write(self, address, value):
        if address == loop.ERRORS_ADDRESS:
            self.twin.clear_errors()
            return
        if loop.CTLE_TABLE_ADDRESS <= address < loop.CTLE_TABLE_ADDRESS + loop.CHANNELS:
            table = list(self.twin.registers.ctle_table)
            table[address - loop.CTLE_TABLE_ADDRESS] = value & 7
            self.twin.write("ctle_table", table)
            return
        for name, (field_address, lowest, width, _) in loop.FIELDS.items():
            if field_address == address:
                self.twin.write(name, (value >> lowest) & ((1 << width) - 1))

    async def write(self, address, value, words=((0, 0), (0, 0))):
        """A write held for one 156.25 MHz period (two word clocks), with
        the words given meanwhile."""
        self.port = (address, 1, value)
        for data, edge in words:
            await self.cycle(data, edge)
        self.port = (address, 0, 0)

    async def read(self, address, words=((0, 0), (0, 0))):
        """A read over two word clocks, with the words given meanwhile."""
        self.port = (address, 0, 0)
        for data, edge in words:
            await self.cycle(data, edge)
        return int(self.dut.reg_read_data.value)
