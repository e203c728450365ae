# ============================================================================
# tb/test_logic.py : logic bench closed around the link model
# ============================================================================
import functools
import random

import cocotb
import numpy as np

from fanburst import link, loop, model, prbs
from harness import Harness

UI_LIMIT_LOCK = 2000
HOLD_UI       = 1024
PHASE_LIMIT   = 0.15
PREAMBLE      = 0x55555555
PAYLOAD_BITS  = 4 * 127
CODES_PER_UI  = loop.CODES // 4
OFFSET_UI     = 0.3
OFFSET_SETTLE = 8            # words from an f write to the checker
START_HOLD    = link.START_HOLD
OFFSET_RUN_UI = 1024
MOVE_LIMIT    = 0.05         # UI between the data samplers' move and f


@functools.lru_cache(maxsize=None)
def characterisation(channel):
    return model.characterisation(model.synthetic(channel))


def burst_pattern(preamble_bits=link.PREAMBLE_BITS):
    bits = np.r_[prbs.preamble(preamble_bits), prbs.prbs7(PAYLOAD_BITS)]
    return bits, preamble_bits


def codes_of(outputs):
    return {key: outputs[key] for key in ("pi_d0", "pi_e0", "pi_d1", "pi_e1", "ctle_code")}


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

class Run:
    """Burst through the RTL and the link, judged after lock."""

    def __init__(self, harness, channel_link):
        self.harness = harness
        self.link = channel_link
        self.outputs = harness.outputs()
        self.index = 0
        self.lock_ui = None
        self.worst = 0.0
        self.errors = 0
        self.judged = 0
        self.mixed = []
        self.last_fast = None
        self.stale_votes = []

    async def words(self, count, burst_at=link.PATH_WORDS, stop=None):
        # burst_start reaches the sequencer START_WORDS edges after the pin
        # rises, so the pin may rise before the burst's first word
        rise = burst_at - loop.START_WORDS
        if self.index == 0:
            for early in range(rise, 0):
                self.outputs = await self.harness.cycle(0, 0, int(early < rise + START_HOLD))
        for _ in range(count):
            codes = codes_of(self.outputs)
            phase = self.link.data_phase(codes)
            data, edge = self.link.word(codes)
            self.mixed.append(self.link.last["mixed"])
            if self.lock_ui is not None:
                self.worst = phase if abs(phase) > abs(self.worst) else self.worst
                self.errors += self.link.last["errors"]
                self.judged += link.WORD_BITS
            start = int(rise <= self.index < rise + START_HOLD)
            before = self.sequencer()
            self.outputs = await self.harness.cycle(data, edge, start)
            if not start:
                self.check_votes(before)
            self.index += 1
            if self.lock_ui is None and self.outputs["locked"]:
                self.lock_ui = self.link.time_ui
            if stop is not None and stop(self.outputs):
                break
        return self.outputs

    def sequencer(self):
        unit = self.harness.dut.u_burst_sequencer
        return {"state": int(unit.state.value), "wait": int(unit.wait_count.value),
                "fast": int(unit.fast.value), "lock_count": int(unit.lock_count.value),
                "decimation": int(self.harness.dut.decimation.value)}

    def sampled(self, cycle):
        """Link word whose counts reach the sequencer at this cycle's edge."""
        return cycle - loop.VOTE_WORDS - link.PATH_WORDS

    def check_votes(self, before):
        """Search votes and counted lock decisions must not use a word in
        which a code changed, nor one sampled before the codes of the last
        fast word were in force."""
        cycle = self.index
        if before["fast"]:
            self.last_fast = cycle
        voted = []
        if before["state"] == loop.SEARCH and before["wait"] < loop.SEARCH_VOTES:
            voted = [self.sampled(cycle)]
        counted = int(self.harness.dut.u_burst_sequencer.lock_count.value) != before["lock_count"]
        if counted and before["state"] == loop.TRACK and self.last_fast is not None:
            # codes of the last fast edge leave the logic a cycle later and
            # land in the bank's word
            in_force = self.last_fast + 2 + link.BANK_WORDS
            window = [self.sampled(cycle - k) for k in range(before["decimation"])]
            if min(window) < in_force:
                self.stale_votes.append(f"lock decision at cycle {cycle} on words {window}, "
                                        f"before word {in_force}")
        for word in voted:
            if 0 <= word < len(self.mixed) and self.mixed[word]:
                self.stale_votes.append(f"search vote at cycle {cycle} on word {word}, which holds a code change")

    async def write(self, address, value):
        """Register write through the port while the burst runs on."""
        await self.harness.write(address, value, feed=lambda: self.words(1))

    async def read(self, address):
        return await self.harness.read(address, feed=lambda: self.words(1))


def judge_lock(run, limit_ui=UI_LIMIT_LOCK):
    problems = []
    if run.lock_ui is None:
        problems.append("no lock")
    elif run.lock_ui > limit_ui:
        problems.append(f"lock at {run.lock_ui} UI, after {limit_ui} UI")
    if abs(run.worst) > PHASE_LIMIT:
        problems.append(f"data phase {run.worst:+.3f} UI from eye centre after lock")
    if run.errors:
        problems.append(f"{run.errors} data errors in {run.judged} bits after lock")
    if run.judged == 0:
        problems.append("no bits judged after lock")
    problems.extend(run.stale_votes[:3])
    return problems


async def lock_case(dut, channel, ctle_code, ppm, start_phase_ui, seed, hold_ui=HOLD_UI):
    harness = Harness(dut)
    await harness.start({"ctle_table": [ctle_code] * loop.CHANNELS})
    bits, repeat = burst_pattern()
    channel_link = link.Link(characterisation(channel), channel, ctle_code, bits, seed=seed, ppm=ppm,
                             start_phase_ui=start_phase_ui, repeat=repeat)
    run = Run(harness, channel_link)
    await run.words(UI_LIMIT_LOCK // link.WORD_BITS + 4, stop=lambda out: out["locked"])
    if run.lock_ui is not None:
        await run.words(hold_ui // link.WORD_BITS)
    dut._log.info("lock %s UI, worst phase %+.3f UI, %d errors in %d bits",
                  run.lock_ui, run.worst, run.errors, run.judged)
    return harness, run


def finish(harness, problems):
    harness.check_twin()
    assert not problems, "; ".join(problems)


# ----------------------------------------------------------------------------
# Register block
# ----------------------------------------------------------------------------

@cocotb.test()
async def register_access(dut):
    harness = Harness(dut)
    await harness.start()
    problems = []

    # reset values
    for name, (address, lowest, width, reset) in loop.FIELDS.items():
        value = (await harness.read(address) >> lowest) & ((1 << width) - 1)
        if value != reset:
            problems.append(f"{name} resets to {value}, not {reset}")

    # every field written and read back
    written = {"channel": 9, "decimation": 3, "timeout": 517, "detect_min": 45, "settle": 11,
               "integral_gain": 13, "override_code": 101, "f": 77, "cal_width": 29, "cal_words": 6}
    for name, value in written.items():
        address, lowest, _, _ = loop.FIELDS[name]
        await harness.write(address, value << lowest)
    await harness.write(0x01, 0b10)
    for name, value in written.items():
        address, lowest, width, _ = loop.FIELDS[name]
        read = (await harness.read(address) >> lowest) & ((1 << width) - 1)
        if read != loop.clamp(name, value):
            problems.append(f"{name} reads {read} after writing {value}, not {loop.clamp(name, value)}")
    if await harness.read(0x01) != 0b10:
        problems.append("control does not read back")

    # clamped fields
    for name, value in (("decimation", 0), ("decimation", 7), ("cal_words", 0), ("settle", 0), ("settle", 15)):
        address, stored = loop.FIELDS[name][0], loop.clamp(name, value)
        await harness.write(address, value)
        read = await harness.read(address)
        if read != stored:
            problems.append(f"address {address:#04x} holds {read} after writing {value}, not {stored}")

    # CTLE table
    for channel in range(loop.CHANNELS):
        await harness.write(loop.CTLE_TABLE_ADDRESS + channel, (3 * channel + 1) % 8)
    for channel in range(loop.CHANNELS):
        read = await harness.read(loop.CTLE_TABLE_ADDRESS + channel)
        if read != (3 * channel + 1) % 8:
            problems.append(f"CTLE table entry {channel} reads {read}")

    # read-only fields
    await harness.write(loop.LATENCY_ADDRESS, 0)
    if await harness.read(loop.LATENCY_ADDRESS) != loop.LATENCY_WORDS:
        problems.append("latency field does not read LATENCY_WORDS")
    if int(dut.loop_latency.value) != loop.LATENCY_WORDS:
        problems.append("loop_latency port does not read LATENCY_WORDS")
    if await harness.read(loop.STATUS_ADDRESS) != 0:
        problems.append("status is not idle after reset")
    if await harness.read(loop.C_ADDRESS) != 101:
        problems.append("c does not read the override code")
    finish(harness, problems)


# ----------------------------------------------------------------------------
# PRBS7 checker
# ----------------------------------------------------------------------------

@cocotb.test()
async def prbs_checker_counts_planted_errors(dut):
    harness = Harness(dut)
    await harness.start()
    words = 80
    bits = prbs.prbs7(32 * words, seed=0x35).astype(int)
    stream = [sum(int(bit) << k for k, bit in enumerate(bits[32 * i:32 * i + 32])) for i in range(words)]
    planted = {(30, 3), (32, 31), (33, 0), (37, 17), (41, 9), (45, 30), (50, 12), (51, 13)}
    position = 0

    async def feed():
        nonlocal position
        word = stream[position]
        for where, bit in planted:
            if where == position:
                word ^= 1 << bit
        position += 1
        return await harness.cycle(word, 0)

    # synchronise, then clear the count of the first words
    for _ in range(12):
        await feed()
    await harness.write(loop.ERRORS_ADDRESS, 0, feed)
    clean = await harness.read(loop.ERRORS_ADDRESS, feed)
    if position > 30:
        raise AssertionError(f"port accesses took the stream to word {position}, past the first planted error")

    # planted errors
    while position < words - 2 * loop.LATENCY_WORDS - 10:
        await feed()
    counted = await harness.read(loop.ERRORS_ADDRESS, feed)
    dut._log.info("planted %d errors, counted %d, %d before them", len(planted), counted, clean)
    problems = []
    if clean:
        problems.append(f"{clean} errors counted on clean PRBS7")
    if counted != len(planted):
        problems.append(f"{counted} errors counted for {len(planted)} planted")
    finish(harness, problems)


# ----------------------------------------------------------------------------
# Twin against the RTL
# ----------------------------------------------------------------------------

@cocotb.test()
async def latency_of_a_word(dut):
    # integral gain 0, so that c moves on votes alone
    harness = Harness(dut)
    await harness.start({"decimation": 1, "integral_gain": 0, "settle": 3})
    problems = []

    # latency: single words of early votes once tracking holds still. A
    # half-code step moves c on every other decision only.
    for index in range(30):
        outputs = await harness.cycle(PREAMBLE, PREAMBLE, int(index < START_HOLD))
        if outputs["state"] == loop.TRACK:
            break
    latency = None
    for attempt in range(3):
        for _ in range(12):
            outputs = await harness.cycle(0, 0)
        before = outputs["c"]
        await harness.cycle(PREAMBLE, PREAMBLE)
        for delay in range(1, 12):
            outputs = await harness.cycle(0, 0)
            if outputs["c"] != before and latency is None:
                latency = delay
        if latency is not None:
            break
    dut._log.info("latency %s word clocks", latency)
    if latency != loop.LATENCY_WORDS:
        problems.append(f"a word moves the codes after {latency} word clocks, not {loop.LATENCY_WORDS}")
    finish(harness, problems)


@cocotb.test()
async def twin_on_shared_vectors(dut):
    # registers at reset, so the integral gain is at its default
    harness = Harness(dut)
    await harness.start()
    generator = random.Random(11)
    problems = []

    # random words, preambles, PRBS7 and burst starts
    payload = prbs.prbs7(127 * 32).astype(int)
    position = 0
    for segment in range(60):
        kind = generator.choice(("random", "preamble", "prbs", "zero", "edges", "crossing"))
        length = generator.randint(3, 40)
        for index in range(length):
            if kind == "random":
                data, edge = generator.getrandbits(32), generator.getrandbits(32)
            elif kind == "preamble":
                data = PREAMBLE if generator.random() < 0.9 else PREAMBLE ^ (1 << generator.randrange(32))
                edge = data if generator.random() < 0.5 else data ^ 0xFFFFFFFF
            elif kind == "prbs":
                data = sum(int(payload[(position + k) % payload.size]) << k for k in range(32))
                position += 32
                edge = data ^ generator.getrandbits(32)
            elif kind == "edges":
                data, edge = 0xFFFFFFFF, PREAMBLE
            elif kind == "crossing":
                data = PREAMBLE ^ (generator.getrandbits(32) & generator.getrandbits(32))
                edge = PREAMBLE if generator.random() < 0.5 else PREAMBLE ^ 0xFFFFFFFF
            else:
                data, edge = 0, 0
            if index == 0:
                starting = generator.random() < 0.4
            await harness.cycle(data, edge, int(starting and index < START_HOLD))
        if segment % 15 == 7:
            await harness.write(0x02, generator.randint(1, 4))
            await harness.write(0x09, generator.randrange(128))
            await harness.write(0x01, generator.randrange(4))
    finish(harness, problems)


# ----------------------------------------------------------------------------
# Closed loop around the link model
# ----------------------------------------------------------------------------

@cocotb.test()
async def lock_short_channel(dut):
    harness, run = await lock_case(dut, "short", 1, ppm=100.0, start_phase_ui=2.71, seed=21)
    finish(harness, judge_lock(run))


@cocotb.test()
async def lock_long_channel(dut):
    harness, run = await lock_case(dut, "long", 5, ppm=-100.0, start_phase_ui=0.37, seed=22)
    finish(harness, judge_lock(run))


@cocotb.test()
async def tracking_200_ppm(dut):
    harness, run = await lock_case(dut, "long", 5, ppm=200.0, start_phase_ui=1.58, seed=23, hold_ui=256)
    await run.write(loop.ERRORS_ADDRESS, 0)
    await run.words(12_800 // link.WORD_BITS)
    counted = run.outputs["prbs_errors"]
    dut._log.info("tracked %d bits, worst phase %+.3f UI, checker %d errors", run.judged, run.worst, counted)
    problems = judge_lock(run, limit_ui=UI_LIMIT_LOCK)
    if counted:
        problems.append(f"PRBS7 checker counted {counted} errors while tracking")
    finish(harness, problems)


async def offset_run(run, f):
    """Checker count over OFFSET_RUN_UI with data offset f, and the link's
    view of it: its own error count, the mean move of the data samplers
    from where f = 0 would put them, and the worst phase the edges hold."""
    await run.write(loop.FIELDS["f"][0], f % loop.CODES)
    await run.words(OFFSET_SETTLE)
    await run.write(loop.ERRORS_ADDRESS, 0)

    errors, moves, held = run.errors, [], 0.0
    for _ in range(OFFSET_RUN_UI // link.WORD_BITS):
        centred = loop.pi_codes(run.outputs["c"], 0)
        move = run.link.data_phases(codes_of(run.outputs)) - run.link.data_phases(centred)
        moves.append(np.mean((move + 0.5) % 1.0 - 0.5))
        phase = run.link.data_phase(centred)
        held = phase if abs(phase) > abs(held) else held
        await run.words(1)

    counted = await run.read(loop.ERRORS_ADDRESS)
    return counted, run.errors - errors, float(np.mean(moves)), held


@cocotb.test()
async def data_offset_shows_errors(dut):
    # The long channel at CTLE code 2 is under-equalised. Its error-free
    # range at the samplers is about 0.47 UI wide, so 0.3 UI off centre must
    # fail. At code 5 the range is near 0.7 UI and would hide the offset.
    harness, run = await lock_case(dut, "long", 2, ppm=100.0, start_phase_ui=3.05, seed=28, hold_ui=256)
    offset = round(OFFSET_UI * CODES_PER_UI)

    # f = 0 over the same burst
    counted, errors, move, held = await offset_run(run, 0)
    dut._log.info("f 0: checker %d errors, link %d, data samplers moved %+.3f UI, edges held %+.3f UI",
                  counted, errors, move, held)
    problems = judge_lock(run)
    if counted:
        problems.append(f"PRBS7 checker counted {counted} errors with f = 0")

    # 0.3 UI either side, edges tracking on c
    for f in (offset, -offset):
        counted, errors, move, held = await offset_run(run, f)
        dut._log.info("f %+d: checker %d errors, link %d, data samplers moved %+.3f UI, edges held %+.3f UI",
                      f, counted, errors, move, held)
        if not counted:
            problems.append(f"PRBS7 checker counted no errors with f = {f}")
        if abs(move - f / CODES_PER_UI) > MOVE_LIMIT:
            problems.append(f"f = {f} moved the data samplers by {move:+.3f} UI")
        if abs(held) > PHASE_LIMIT:
            problems.append(f"edges lost lock with f = {f}, f = 0 would sample {held:+.3f} UI off centre")
        if not run.outputs["locked"]:
            problems.append(f"lock lost with f = {f}")
    finish(harness, problems)


@cocotb.test()
async def burst_without_transitions_times_out(dut):
    harness = Harness(dut)
    await harness.start({"ctle_table": [5] * loop.CHANNELS})
    quiet = link.Link(characterisation("long"), "long", 5, np.zeros(64, dtype=int), seed=24)
    run = Run(harness, quiet)
    timeout = loop.FIELDS["timeout"][3]
    outputs = await run.words(timeout + 12, stop=lambda out: out["timed_out"])
    problems = []
    if not outputs["timed_out"] or outputs["locked"]:
        problems.append(f"timed_out {outputs['timed_out']}, locked {outputs['locked']} after {run.index} words")
    status = await harness.read(loop.STATUS_ADDRESS)
    if status != (loop.TIMEOUT << 4) | 0b010:
        problems.append(f"status reads {status:#x}")
    finish(harness, problems)


def reordered(char, order):
    """Characterisation whose CTLE code k holds the response of code order[k]."""
    result = dict(char)
    result["ctle"] = {code: char["ctle"][source] for code, source in enumerate(order)}
    return result


async def calibration(dut, char, bits, repeat, seed, registers=None):
    harness = Harness(dut)
    fields = {"calibrate": 1, "channel": 3, "cal_words": 1}
    fields.update(registers or {})
    await harness.start(fields)
    channel_link = link.Link(char, "long", 0, bits, seed=seed, repeat=repeat)
    run = Run(harness, channel_link)
    outputs = await run.words(4000, stop=lambda out: out["cal_failed"] or out["locked"])
    widths = [await harness.read(loop.CAL_RESULT_ADDRESS + code) for code in range(loop.CTLE_CODES)]
    dut._log.info("calibration widths %s, CTLE code %d, locked %d, failed %d after %d words",
                  widths, outputs["ctle_code"], outputs["locked"], outputs["cal_failed"], run.index)
    return harness, run, outputs, widths


@cocotb.test()
async def calibration_cannot_succeed(dut):
    # A preamble without payload never gives the PRBS7 checker a clean word
    harness, run, outputs, widths = await calibration(dut, characterisation("long"), prbs.preamble(64), 0,
                                                      seed=25)
    problems = []
    if not outputs["cal_failed"] or outputs["locked"] or outputs["state"] != loop.FAILED:
        problems.append(f"cal_failed {outputs['cal_failed']}, locked {outputs['locked']}, "
                        f"state {outputs['state']}")
    if any(widths):
        problems.append(f"error-free widths {widths} without a payload")
    finish(harness, problems)


@cocotb.test()
async def calibration_picks_inner_code(dut):
    # The long channel's responses run from flat to the most boost, and its
    # widest eyes sit at the top codes. Reordered, the widest is code 3.
    char = reordered(characterisation("long"), (0, 1, 2, 7, 3, 2, 1, 0))
    bits, repeat = burst_pattern()
    harness, run, outputs, widths = await calibration(dut, char, bits, repeat, seed=26)
    problems = []
    chosen = outputs["ctle_code"]
    if outputs["cal_failed"] or not outputs["locked"]:
        problems.append(f"calibration ended with cal_failed {outputs['cal_failed']}, locked {outputs['locked']}")
    if chosen != int(np.argmax(widths)):
        problems.append(f"CTLE code {chosen} is not the first widest of {widths}")
    if chosen in (0, loop.CTLE_CODES - 1):
        problems.append(f"CTLE code {chosen} is an end code, widths {widths}")
    if await harness.read(loop.CTLE_TABLE_ADDRESS + 3) != chosen:
        problems.append("the channel's table entry does not hold the chosen code")
    finish(harness, problems)


def scaled(char, code, swing_vppd):
    """Characterisation whose CTLE output carries a 1010 preamble of swing_vppd."""
    wave = model.predict(char, code, prbs.preamble(256)).ctle
    steady = wave[wave.size // 2:]
    factor = swing_vppd / (steady.max() - steady.min())
    result = dict(char)
    result["ctle"] = {key: model.Response(entry.freq, entry.h * factor) for key, entry in char["ctle"].items()}
    return result


@cocotb.test()
async def start_in_crossing_window(dut):
    # 60 mVppd preamble at the LA input with 5 mV of offset, data samplers on the crossing
    char = scaled(characterisation("long"), 5, 0.060)
    harness = Harness(dut)
    outputs = await harness.start({"ctle_table": [5] * loop.CHANNELS})
    bits, repeat = burst_pattern()
    probe = link.Link(char, "long", 5, bits, seed=27, offset_v=0.005, repeat=repeat)
    start = (0.5 - probe.data_phase(codes_of(outputs))) % 4.0
    channel_link = link.Link(char, "long", 5, bits, seed=27, offset_v=0.005, start_phase_ui=start,
                             repeat=repeat)
    run = Run(harness, channel_link)
    await run.words(UI_LIMIT_LOCK // link.WORD_BITS + 4, stop=lambda out: out["locked"])
    shifted = int(dut.u_burst_sequencer.shifted.value)
    if run.lock_ui is not None:
        await run.words(HOLD_UI // link.WORD_BITS)
    dut._log.info("start %.3f UI, shifted %d, lock %s UI, worst phase %+.3f UI",
                  start, shifted, run.lock_ui, run.worst)
    problems = judge_lock(run)
    if not shifted:
        problems.append("the sequencer did not move c by 16 codes")
    finish(harness, problems)


# ----------------------------------------------------------------------------
# Lock window and acquisition time-out
# ----------------------------------------------------------------------------

@cocotb.test()
async def silence_after_preamble_times_out(dut):
    # Six words of 1010, then all-zero words: the decisions after the fast
    # words see no transitions, so lock never counts and the time-out ends it.
    harness = Harness(dut)
    await harness.start({"ctle_table": [5] * loop.CHANNELS})
    preamble_bits = 6 * link.WORD_BITS
    bits = np.r_[prbs.preamble(preamble_bits), np.zeros(4096, dtype=int)]
    channel_link = link.Link(characterisation("long"), "long", 5, bits, seed=29, start_phase_ui=1.2,
                             repeat=bits.size - 2)
    run = Run(harness, channel_link)
    limit = loop.FIELDS["timeout"][3] + loop.ACQUIRE_WORDS
    outputs = await run.words(limit + 16, stop=lambda out: out["timed_out"] or out["locked"])
    state = int(dut.u_burst_sequencer.state.value)
    dut._log.info("timed_out %d, locked %d, state %d after %d words", outputs["timed_out"],
                  outputs["locked"], state, run.index)
    problems = []
    if outputs["locked"] or not outputs["timed_out"]:
        problems.append(f"locked {outputs['locked']}, timed_out {outputs['timed_out']} "
                        f"after {run.index} words")
    if state == loop.DETECT:
        problems.append("the preamble was not detected, so the case never reached tracking")
    if run.index > link.PATH_WORDS + limit + 3:
        problems.append(f"time-out after {run.index} words, limit {limit}")
    problems.extend(run.stale_votes[:3])
    finish(harness, problems)


# ----------------------------------------------------------------------------
# Synchronised inputs, register reads and code override
# ----------------------------------------------------------------------------

@cocotb.test()
async def registers_read_after_lock(dut):
    # every address read through the port on both while the burst runs on
    harness, run = await lock_case(dut, "short", 1, ppm=100.0, start_phase_ui=1.21, seed=31, hold_ui=256)
    reads = {}
    for address in range(64):
        reads[address] = await run.read(address)
    problems = judge_lock(run)
    if not reads[loop.STATUS_ADDRESS] & 1:
        problems.append(f"status reads {reads[loop.STATUS_ADDRESS]:#x} after lock")
    if reads[loop.FREQ_ADDRESS] == 0:
        problems.append("freq reads 0 after lock at 100 ppm")
    if reads[loop.LATENCY_ADDRESS] != loop.LATENCY_WORDS:
        problems.append(f"latency reads {reads[loop.LATENCY_ADDRESS]}")
    dut._log.info("status %#x, c %d, freq %d after lock", reads[loop.STATUS_ADDRESS], reads[loop.C_ADDRESS],
                  reads[loop.FREQ_ADDRESS])
    finish(harness, problems)


@cocotb.test()
async def prbs_count_held_in_preamble(dut):
    harness = Harness(dut)
    await harness.start()
    errors = 0
    for _ in range(40):
        await harness.cycle(PREAMBLE, 0)
        errors = max(errors, int(dut.u_prbs7_checker.word_errors.value))
    counted = await harness.read(loop.ERRORS_ADDRESS)
    problems = []
    if errors != 32:
        problems.append(f"the checker saw at most {errors} errors a word in the preamble, not 32")
    if counted:
        problems.append(f"{counted} errors counted in the preamble")
    finish(harness, problems)


@cocotb.test()
async def burst_start_held_high_starts_once(dut):
    harness = Harness(dut)
    await harness.start({"settle": 3})
    states = []
    for index in range(60):
        outputs = await harness.cycle(PREAMBLE, PREAMBLE, int(index < 40))
        states.append(outputs["state"])
    problems = []
    if loop.SEARCH not in states or loop.TRACK not in states:
        problems.append(f"states {sorted(set(states))} with burst_start held high")
    if states.index(loop.DETECT) != loop.START_WORDS:
        problems.append(f"detection began {states.index(loop.DETECT)} word clocks after burst_start")
    finish(harness, problems)


@cocotb.test()
async def override_moves_in_search_steps(dut):
    harness = Harness(dut)
    await harness.start()
    problems = []
    codes = []

    async def feed():
        outputs = await harness.cycle()
        codes.append(outputs["pi_e0"])
        return outputs

    for code in (70, 6, 5, 127):
        await harness.write(loop.FIELDS["override_code"][0], code, feed)
        await harness.write(0x01, 0b10, feed)
        for _ in range(24):
            await feed()
        if codes[-1] != code:
            problems.append(f"pi_e0 at {codes[-1]}, not the override code {code}")
        await harness.write(0x01, 0, feed)
        for _ in range(30):
            await feed()
    moves = [(after - before + 64) % 128 - 64 for before, after in zip(codes, codes[1:])]
    if max(abs(move) for move in moves) > loop.SEARCH_FIRST:
        problems.append(f"pi_e0 moved {max(moves, key=abs)} codes in one word clock")
    if codes[-1] != 0:
        problems.append(f"pi_e0 at {codes[-1]} after the override, not back at c")
    finish(harness, problems)
