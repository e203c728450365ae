# ============================================================================
# tb/harness.py : cocotb driver of the logic with its twin
# ============================================================================
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from fanburst import loop

CLOCK_NS     = 3.2
PI_KEYS      = ("pi_d0", "pi_e0", "pi_d1", "pi_e1")
COMPARED     = PI_KEYS + ("c", "f", "ctle_code", "locked", "timed_out", "cal_failed", "state",
                          "prbs_errors", "freq", "cal_result", "read_data", "acknowledge")
RESET_WORDS  = 2             # reset synchroniser edges after reset falls
HANDSHAKE    = 8             # word clocks allowed for each half of a port access


class Mismatch(AssertionError):
    pass


class PortError(AssertionError):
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
        self.port = (0, 0, 0, 0)

    async def start(self, registers=None):
        """Clock and reset, a twin from the edge that the reset releases,
        and register writes through the port on both."""
        dut = self.dut
        cocotb.start_soon(Clock(dut.clock, CLOCK_NS, unit="ns").start())
        self.reset_level = 1
        for _ in range(4):
            await self.cycle()
        self.reset_level = 0
        for _ in range(RESET_WORDS):
            await self.cycle()
        self.cycles = 0
        self.twin = loop.Loop()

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
        return self.outputs()

    # ------------------------------------------------------------------------
    # Cycles
    # ------------------------------------------------------------------------

    async def cycle(self, data=0, edge=0, burst_start=0):
        """One word-clock edge on the RTL and on the twin; returns the RTL's
        outputs and records every field in which the twin differs."""
        dut = self.dut
        await FallingEdge(dut.clock)
        request, address, write, value = self.port
        dut.reset.value = self.reset_level
        dut.deser_data.value = to_deser(data)
        dut.deser_edge.value = to_deser(edge)
        dut.burst_start.value = burst_start
        dut.reg_request.value = request
        dut.reg_address.value = address
        dut.reg_write.value = write
        dut.reg_write_data.value = value
        await RisingEdge(dut.clock)
        await ReadOnly()
        result = self.outputs()
        self.cycles += 1

        if self.twin is not None:
            expected = self.twin.step(data, edge, burst_start, self.port)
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
        result["freq"] = int(dut.u_register_block.freq.value)
        result["cal_result"] = int(dut.u_register_block.cal_result.value)
        result["read_data"] = int(dut.reg_read_data.value)
        result["acknowledge"] = int(dut.reg_acknowledge.value)
        return result

    def check_twin(self):
        if self.mismatches:
            raise Mismatch(f"twin differs from the RTL, first at cycle {self.mismatches[0][0]}: "
                           f"{self.mismatches[0][1]}")

    # ------------------------------------------------------------------------
    # Register port
    # ------------------------------------------------------------------------

    async def access(self, address, write, value=0, feed=None):
        """One four-phase access: request with address and data held until
        the acknowledge rises, then released until it falls. feed runs one
        word clock and returns the RTL's outputs. Returns the read data."""
        feed = feed or self.cycle
        self.port = (1, address, int(write), value)
        for _ in range(HANDSHAKE):
            outputs = await feed()
            if outputs["acknowledge"]:
                break
        else:
            raise PortError(f"no acknowledge within {HANDSHAKE} word clocks at address {address:#04x}")
        read = outputs["read_data"]
        self.port = (0, 0, 0, 0)
        for _ in range(HANDSHAKE):
            outputs = await feed()
            if not outputs["acknowledge"]:
                break
        else:
            raise PortError(f"acknowledge held after the request fell at address {address:#04x}")
        return read

    async def write(self, address, value, feed=None):
        await self.access(address, 1, value, feed)

    async def read(self, address, feed=None):
        return await self.access(address, 0, 0, feed)
