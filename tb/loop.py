# ============================================================================
# loop.py    Closed loop of the logic and the front-end model
# ============================================================================
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from tb.front_end import TAPS, from_sign_magnitude, signed

CLOCK_NS         = 4
HAND_OVER_CYCLES = 4096   # block of the logic's hand-over mean

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------
CONTROL         = 0x00
STATUS          = 0x01
LEVEL_REFERENCE = 0x02          # L_ref in bits 6:0, the write-only main-weight target in bits 13:8
TARGET_SHIFT    = 8
STEPS           = 0x03
WINDOW          = 0x04
START_MAIN      = 0x05
RESET_CYCLES    = 0x06
BIAS_CYCLES     = 0x07
TRIM_LIMIT      = 0x08
ADAPT_MINIMUM   = 0x09
ADAPT_LIMIT     = 0x0A
CHECK_LIMIT     = 0x0B
CHECK_WORDS     = 0x0C
SCRATCH         = 0x0D
MAIN_TAP        = 0x0E
WEIGHT_BASE     = 0x10
CODE_BASE       = 0x18
TRIM_BASE       = 0x20
LEVEL_HIGH      = 0x28
LEVEL_LOW       = 0x29
MAIN_RANGE      = 0x2A
CHECKED_WORDS   = 0x2B
ERROR_WORDS     = 0x2C
ERROR_BITS      = 0x2D
PATTERN         = 0x2E
CLEAN_RUN       = 0x2F

AUTO_START      = 1 << 0
LONG_SEQUENCE   = 1 << 1
FREEZE          = 1 << 2
LOOPBACK        = 1 << 3
RESTART         = 1 << 4

STATES = ("reset", "bias", "trim", "adapt", "check", "run", "halt", "idle")


# ----------------------------------------------------------------------------
# Probe
# ----------------------------------------------------------------------------
class Probe:
    """Fields of the bench wrapper's probe vector."""

    def __init__(self, value):
        self.value         = value
        self.weight_bits   = value & ((1 << 30) - 1)
        self.code_bits     = (value >> 30) & ((1 << 56) - 1)
        self.word          = (value >> 86) & 0xFFFF_FFFF
        self.word_valid    = (value >> 118) & 1
        self.state         = (value >> 119) & 7
        self.cal_fail      = (value >> 122) & 1
        self.trim_timeout  = (value >> 123) & 1
        self.lms_timeout   = (value >> 124) & 1
        self.check_timeout = (value >> 125) & 1
        self.prbs_lock     = (value >> 126) & 1
        self.link_up       = (value >> 127) & 1

    @property
    def weights(self):
        return tuple(from_sign_magnitude((self.weight_bits >> 6 * k) & 0x3F) for k in range(TAPS))

    @property
    def codes(self):
        return tuple(signed(self.code_bits >> 8 * s, 8) for s in range(7))

    @property
    def state_name(self):
        return STATES[self.state]


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
class Loop:
    """One clk250 cycle a tick: read the logic, drive the next demux word.

    The front end decides at the falling edge on the codes and weights of
    the last rising edge; the logic captures that word at the next one."""

    def __init__(self, dut, front_end=None):
        self.dut        = dut
        self.front_end  = front_end
        self.source     = None
        self.probe      = None
        self.last       = None
        self.cycles     = 0
        self.history    = []
        self.words      = []
        self.record     = False
        self.clock      = Clock(dut.clk250, CLOCK_NS, unit="ns")
        self.clock.start()

    async def reset(self, cycles=4):
        dut = self.dut
        dut.rst.value              = 1
        dut.demux.value            = 0
        dut.reg_address.value      = STATUS
        dut.reg_write_data.value   = 0
        dut.reg_write_enable.value = 0
        for _ in range(cycles):
            await FallingEdge(dut.clk250)
        dut.rst.value = 0
        self.last = None

    async def tick(self):
        dut = self.dut
        await FallingEdge(dut.clk250)
        value = dut.probe.value.to_unsigned()
        probe = Probe(value)
        self.probe = probe
        self.cycles += 1
        if probe.word_valid and self.record:
            self.words.append(probe.word)
        if self.source is not None:
            dut.demux.value = self.source(self.cycles)
        elif self.front_end is not None:
            key = value & ((1 << 86) - 1)
            if key != self.last:
                self.front_end.update(probe.weight_bits, probe.code_bits)
                self.last = key
            index, bits, word = self.front_end.decide_word()
            dut.demux.value = word
            if self.record:
                self.history.append((index, bits))
        return probe

    async def run(self, cycles, until=None):
        """Ticks for a count of cycles or until until(probe) holds; returns the cycles run."""
        for count in range(1, cycles + 1):
            probe = await self.tick()
            if until is not None and until(probe):
                return count
        return cycles

    async def write(self, address, value):
        dut = self.dut
        dut.reg_address.value      = address
        dut.reg_write_data.value   = value & 0xFFFF_FFFF
        dut.reg_write_enable.value = 1
        await self.tick()
        dut.reg_write_enable.value = 0
        dut.reg_address.value      = STATUS

    async def read(self, address, signed_width=None):
        dut = self.dut
        dut.reg_address.value = address
        await self.tick()
        value = dut.reg_read_data.value.to_unsigned()
        dut.reg_address.value = STATUS
        return signed(value, signed_width) if signed_width else value

    async def configure(self, settings):
        for address, value in settings.items():
            await self.write(address, value)

    async def levels(self):
        high = await self.read(LEVEL_HIGH, 32)
        low  = await self.read(LEVEL_LOW, 32)
        return high / 256.0, low / 256.0

    async def main_range(self):
        value = await self.read(MAIN_RANGE)
        return signed(value & 0xFFFF, 16), signed(value >> 16, 16)

