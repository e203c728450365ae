# ============================================================================
# fanburst/loop.py : cycle twin of the logic's burst loop
# ============================================================================
"""Cycle-equal twin of the RTL loop (rtl/fanburst_logic.sv and its parts).

One call of Loop.step is one rising edge of the 312.5 MHz word clock. Words
are in time order: data bit k is the k-th bit of the word, bit 0 first, and
edge bit k is the edge sample between data bits k and k + 1.

Alexander detector, at each boundary with a data transition:

    edge == data bit before   clock early   vote +1   c goes up (later)
    edge == data bit after    clock late    vote -1   c goes down

A higher interpolator code delays the sampling clock by 1/32 UI a code.

Tracking, once per decimated decision dir = sign(sum of votes over D words),
with D = 1 for the first FAST_WORDS words of tracking:

    proportional = dir * HALF_CODE
    integral     = freq
    phase       += proportional + integral
    freq        += dir * integral_gain
    c            = phase >> FRACTION

After the FAST_WORDS words the frequency term is scaled by D. The votes of
the LOCK_WAIT words after them are dropped, and lock is reported at the
second decision at D that follows and held data transitions. A code load
(search step or half-UI move) reaches the code registers at the edge that
makes it, a word ahead of a tracking decision, and waits at least
SETTLE_MIN words, so that its votes come from words sampled wholly on the
new code. Register writes through write() are taken at the next edge, as
the RTL's port takes them. Accesses through the port argument of step()
cross the same synchronisers as the RTL's, and so does burst_start.
"""
from collections import deque

LATENCY_WORDS  = 5
VOTE_WORDS     = LATENCY_WORDS - 1     # capture to the counts at the sequencer
SETTLE_MIN     = LATENCY_WORDS + 2     # a load reaches the code registers at its own edge
LOCK_WAIT      = LATENCY_WORDS + 2
LOCK_DECISIONS = 2
ACQUIRE_WORDS  = 64
START_WORDS    = 2                     # synchroniser edges from burst_start to the sequencer

WORD          = 32
CODES         = 128
FRACTION      = 10
PHASE_BITS    = 17
HALF_CODE     = 1 << (FRACTION - 1)
FREQ_LIMIT    = 2047
CTLE_CODES    = 8
CHANNELS      = 16
SWEEP_POINTS  = 32
SEARCH_FIRST  = 8
SEARCH_VOTES  = 2
FAST_WORDS    = 10
SHIFT_CODES   = 16
ERROR_LIMIT   = 65535
SYNC_LOSS     = 16

# register limits: the model's lock rows hold at these settings only
DECIMATION_MIN = 2
DECIMATION_MAX = 2
SETTLE_MAX     = SETTLE_MIN
DETECT_RESET   = 52

MASK32 = (1 << WORD) - 1
MASK64 = (1 << 64) - 1

IDLE, DETECT, SEARCH, TRACK, SWEEP, TIMEOUT, FAILED = range(7)
STATE_NAMES = ("idle", "detect", "search", "track", "sweep", "timeout", "failed")

# Register fields: address, lowest bit, width, reset value
FIELDS = {
    "channel":       (0x00, 0, 4, 0),
    "calibrate":     (0x01, 0, 1, 0),
    "override":      (0x01, 1, 1, 0),
    "decimation":    (0x02, 0, 3, 2),
    "timeout":       (0x03, 0, 10, 24),
    "detect_min":    (0x04, 0, 7, DETECT_RESET),
    "settle":        (0x05, 0, 4, 7),
    "integral_gain": (0x07, 0, 4, 12),
    "override_code": (0x08, 0, 7, 0),
    "f":             (0x09, 0, 7, 0),
    "cal_width":     (0x0A, 0, 6, 8),
    "cal_words":     (0x0B, 0, 4, 2),
}
STATUS_ADDRESS     = 0x0C
ERRORS_ADDRESS     = 0x0D
LATENCY_ADDRESS    = 0x0E
C_ADDRESS          = 0x0F
FREQ_ADDRESS       = 0x10
CTLE_TABLE_ADDRESS = 0x20
CAL_RESULT_ADDRESS = 0x30


class LoopError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Word arithmetic
# ----------------------------------------------------------------------------

def _word(value, name, bits=WORD):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < (1 << bits):
        raise LoopError(f"{name} must be a {bits}-bit unsigned integer, not {value!r}")
    return value


def popcount(value):
    return bin(value).count("1")


def sign(value):
    return (value > 0) - (value < 0)


def counts(data, edge, last_data, last_edge):
    """Early votes, late votes, data and edge transitions of one word.

    last_data and last_edge are bit 31 of the word before, so the boundary
    between the two words is counted with the later one.
    """
    before = ((data << 1) | last_data) & MASK32
    after = data
    sample = ((edge << 1) | last_edge) & MASK32
    transition = before ^ after
    early = transition & ~(sample ^ before)
    late = transition & ~(sample ^ after)
    edge_transition = sample ^ edge
    return (popcount(early & MASK32), popcount(late & MASK32),
            popcount(transition), popcount(edge_transition))


def reflected(code):
    """Quadrant bits and weight word of an interpolator code."""
    quadrant, step = divmod(code % CODES, WORD)
    weight = step if quadrant % 2 == 0 else WORD - 1 - step
    return quadrant, weight


def pi_codes(c, f):
    return {"pi_d0": (c + f) % CODES, "pi_e0": c % CODES,
            "pi_d1": (c + f + 32) % CODES, "pi_e1": (c + 32) % CODES}


def prbs7_next(history, count):
    """count bits of x^7 + x^6 + 1 after history (bit 0 the latest of 7)."""
    bits = 0
    for index in range(count):
        bit = ((history >> 5) ^ (history >> 6)) & 1
        bits |= bit << index
        history = ((history << 1) | bit) & 0x7F
    return bits, history


def self_predicted(word, history):
    """Each bit of a 64-bit word predicted from the seven received before it."""
    stream = word << 7
    for index in range(7):
        stream |= ((history >> index) & 1) << (6 - index)
    predicted = 0
    for index in range(64):
        bit = ((stream >> (index + 1)) ^ (stream >> index)) & 1
        predicted |= bit << index
    return predicted


def last_seven(word):
    """The last seven bits of a 64-bit word as a history, bit 0 the latest."""
    return sum(((word >> (63 - i)) & 1) << i for i in range(7))


# ----------------------------------------------------------------------------
# Register block
# ----------------------------------------------------------------------------

def clamp(name, value):
    """Value stored for a write, as the RTL stores it."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise LoopError(f"register {name} takes an integer, not {value!r}")
    width = FIELDS[name][2]
    value &= (1 << width) - 1
    if name == "decimation":
        return min(max(value, DECIMATION_MIN), DECIMATION_MAX)
    if name == "settle":
        return min(max(value, SETTLE_MIN), SETTLE_MAX)
    if name == "cal_words":
        return max(value, 1)
    return value


class Table(list):
    """CTLE table that notes the entries written since the last edge."""

    def __init__(self, values):
        super().__init__(values)
        self.written = set()

    def __setitem__(self, index, value):
        super().__setitem__(index, value)
        self.written.add(index)


class Registers:
    def __init__(self, values=None):
        self.fields = {name: reset for name, (_, _, _, reset) in FIELDS.items()}
        self.ctle_table = Table([0] * CHANNELS)
        for name, value in (values or {}).items():
            self.write(name, value)

    def write(self, name, value):
        if name == "ctle_table":
            if len(value) != CHANNELS:
                raise LoopError(f"ctle_table needs {CHANNELS} codes")
            for channel, code in enumerate(value):
                self.ctle_table[channel] = _word(code, "CTLE code", 3)
        elif name in FIELDS:
            self.fields[name] = clamp(name, value)
        else:
            raise LoopError(f"no register field {name!r}")

    def store(self, address, data):
        """A port write, with the RTL's address decode."""
        if CTLE_TABLE_ADDRESS <= address < CTLE_TABLE_ADDRESS + CHANNELS:
            self.ctle_table[address - CTLE_TABLE_ADDRESS] = data & 7
            return
        for name, (field_address, lowest, width, _) in FIELDS.items():
            if field_address == address:
                self.fields[name] = clamp(name, (data >> lowest) & ((1 << width) - 1))

    def __getattr__(self, name):
        try:
            return self.__dict__["fields"][name]
        except KeyError:
            raise AttributeError(name) from None


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

class Loop:
    def __init__(self, registers=None):
        self.registers = Registers(registers)

        # input stage and 1:2 stage
        self.captured = 0
        self.last_data = 0
        self.last_edge = 0
        self.pipeline = deque([(0, 0, 0, 0)] * VOTE_WORDS)
        self.half = 0
        self.first = 0
        self.wide = 0

        # PRBS7 checker
        self.history = 0
        self.sync = 0
        self.expected = 0
        self.mismatch = 0
        self.mismatch_in_sync = 0
        self.partial = [0] * 8
        self.partial_in_sync = 0
        self.halves = [0, 0]
        self.halves_in_sync = 0
        self.word_in_sync = 0
        self.too_many = 0
        self.pending = 0
        self.count_low = 0
        self.count_high = 0
        self.count_ones = 0
        self.word_errors = 0
        self.checked = 0
        self.prbs_errors = 0

        # sequencer
        self.state = IDLE
        self.phase = 0
        self.freq = 0
        self.wait = 0
        self.step_size = 0
        self.search_votes = 0
        self.words = 0
        self.expired = 0
        self.data_sum = 0
        self.edge_sum = 0
        self.shifted = 0
        self.vote_sum = 0
        self.decimated = 0
        self.lock_count = 0
        self.fast_count = 0
        self.since = 0
        self.edges = 0
        self.locked = 0
        self.timed_out = 0
        self.cal_failed = 0
        self.ctle = 0

        # calibration
        self.cal_active = 0
        self.cal_code = 0
        self.cal_point = SWEEP_POINTS // 2
        self.cal_wait = 0
        self.cal_count = 0
        self.cal_error = 0
        self.run = 0
        self.best_run = 0
        self.best_width = 0
        self.best_code = 0
        self.code_done = 0
        self.cal_result = [0] * CTLE_CODES

        # output registers
        self.out_c = 0
        self.out_f = 0
        self.out_d = 0

        # code override
        self.holding = 0
        self.held = 0
        self.goal = 0
        self.aim = 0
        self.ahead = 0
        self.ready = 0

        # system clock crossings
        self.start_stages = [0, 0]
        self.start_last = 0
        self.request_stages = [0, 0]
        self.request_last = 0
        self.request_taken = 0
        self.reading = 0
        self.strobe = None
        self.read_data = 0

        # backdoor writes taken at the next edge
        self.writes = []
        self.loaded = 0
        self.clear = 0

    # ------------------------------------------------------------------------
    # Derived values
    # ------------------------------------------------------------------------

    @property
    def c(self):
        return self.phase >> FRACTION

    def active_f(self):
        if self.cal_active:
            return (self.cal_point - SWEEP_POINTS // 2) % CODES
        return self.registers.f

    def active_c(self):
        return self.held if self.holding else self.c

    def write(self, name, value):
        """Register write taken at the next edge, as the port takes it: the
        sequencer still sees the old value at that edge."""
        Registers().write(name, value)
        self.writes.append((name, value))

    def clear_errors(self):
        """PRBS7 error count cleared at the next edge, before that edge adds."""
        self.clear = 1

    # ------------------------------------------------------------------------
    # One word-clock edge
    # ------------------------------------------------------------------------

    def step(self, data, edge, burst_start=0, port=None):
        """port is (reg_request, reg_address, reg_write, reg_write_data)."""
        _word(data, "data word")
        _word(edge, "edge word")
        if burst_start not in (0, 1, False, True):
            raise LoopError(f"burst_start must be 0 or 1, not {burst_start!r}")
        request, address, write, write_data = port if port is not None else (0, 0, 0, 0)
        if request not in (0, 1, False, True) or write not in (0, 1, False, True):
            raise LoopError(f"reg_request and reg_write must be 0 or 1, not {request!r}, {write!r}")
        _word(address, "register address", 6)
        _word(write_data, "register write data", 16)

        # system clock crossings, on the synchronisers' state before this
        # edge; an access is decoded on its edge and acts on the next
        start = self.start_stages[1] and not self.start_last
        access = self.request_stages[1] and not self.request_last
        self.start_last, self.start_stages = self.start_stages[1], [int(burst_start), self.start_stages[0]]
        self.request_taken = self.request_last
        self.request_last, self.request_stages = self.request_stages[1], [int(request), self.request_stages[0]]
        port_write = None
        if self.reading:
            self.read_data = self.register_value(address)
        if self.strobe is not None:
            port_write = (self.strobe, write_data)
            self.clear |= int(self.strobe == ERRORS_ADDRESS)
        self.reading = int(access)
        self.strobe = address if access and write else None
        self.registers.ctle_table.written.clear()

        # outputs of the state before this edge, or of a load at it. A load
        # takes its data codes from the f of the word before (the RTL
        # registers its candidates a word ahead).
        earlier_f = self.out_f
        self.out_c, self.out_f = self.active_c(), self.active_f()
        self.out_d = (self.out_c + self.out_f) % CODES
        holding = self.holding
        self._override()

        # sequencer on the counts of the word VOTE_WORDS edges old
        early, late, data_count, edge_count = self.pipeline.popleft()
        self.loaded = 0
        self._sequence(early - late, data_count, edge_count, int(start))
        if self.loaded and not holding:
            self.out_c = self.c
            self.out_d = (self.c + earlier_f) % CODES

        # PRBS7 checker on the 64-bit word
        self._check()

        # 1:2 stage
        if self.half:
            self.wide = (self.captured << WORD) | self.first
        else:
            self.first = self.captured
        self.half ^= 1

        # vote counts and input capture
        self.pipeline.append(counts(data, edge, self.last_data, self.last_edge))
        self.last_data, self.last_edge = data >> 31, edge >> 31
        self.captured = data

        # register writes; a calibration result wins over the port
        for name, value in self.writes:
            self.registers.write(name, value)
        self.writes = []
        if port_write is not None:
            address, value = port_write
            if address - CTLE_TABLE_ADDRESS not in self.registers.ctle_table.written:
                self.registers.store(address, value)
        return self.outputs()

    def outputs(self):
        result = {"pi_d0": self.out_d, "pi_e0": self.out_c,
                  "pi_d1": (self.out_d + 32) % CODES, "pi_e1": (self.out_c + 32) % CODES}
        result.update(c=self.out_c, f=self.out_f, ctle_code=self.ctle, locked=self.locked,
                      timed_out=self.timed_out, cal_failed=self.cal_failed, state=self.state,
                      prbs_errors=self.prbs_errors, freq=self.freq % (1 << 12),
                      cal_result=sum(width << (6 * code) for code, width in enumerate(self.cal_result)),
                      read_data=self.read_data, acknowledge=self.request_taken)
        return result

    # ------------------------------------------------------------------------
    # Register port and code override
    # ------------------------------------------------------------------------

    def register_value(self, address):
        """What a port read of address returns, before this edge."""
        reg = self.registers
        if address == 0x01:
            return reg.calibrate | (reg.override << 1)
        for name, (field_address, lowest, _, _) in FIELDS.items():
            if field_address == address:
                return reg.fields[name] << lowest
        if address == STATUS_ADDRESS:
            return (self.state << 4) | (self.cal_failed << 2) | (self.timed_out << 1) | self.locked
        if address == ERRORS_ADDRESS:
            return self.prbs_errors
        if address == LATENCY_ADDRESS:
            return LATENCY_WORDS
        if address == C_ADDRESS:
            return self.out_c
        if address == FREQ_ADDRESS:
            return self.freq % (1 << 12)
        if CTLE_TABLE_ADDRESS <= address < CTLE_TABLE_ADDRESS + CHANNELS:
            return reg.ctle_table[address - CTLE_TABLE_ADDRESS]
        if CAL_RESULT_ADDRESS <= address < CAL_RESULT_ADDRESS + CTLE_CODES:
            return self.cal_result[address - CAL_RESULT_ADDRESS]
        return 0

    def _override(self):
        # the held code starts at c and moves at most SEARCH_FIRST codes
        # every second edge the short way round, on to a registered goal
        # (the override code, or c an edge late), measured on the edge
        # before, and hands over once it equals c
        reg = self.registers
        if not self.holding:
            held = self.c
        elif self.ready:
            if self.ahead <= SEARCH_FIRST or self.ahead >= CODES - SEARCH_FIRST:
                held = self.aim
            else:
                held = (self.held + (-SEARCH_FIRST if self.ahead >= CODES // 2 else SEARCH_FIRST)) % CODES
        else:
            held = self.held
        self.holding, self.ready = int(reg.override or (self.holding and self.held != self.c)), \
            int(self.holding and not self.ready)
        self.aim, self.ahead = self.goal, (self.goal - self.held) % CODES
        self.goal = reg.override_code if reg.override else self.c
        self.held = held

    # ------------------------------------------------------------------------
    # PRBS7 checker
    # ------------------------------------------------------------------------

    def _check(self):
        # A word every second edge, counted over the next six: mismatch,
        # partial counts, half counts, the word's count, then the low and
        # high parts of the running count. The run that history predicts is
        # registered on the edge between words. The registers without an
        # enable in the RTL load on every edge here too.
        word = self.wide
        if self.sync:
            expected, history = self.expected, last_seven(self.expected)
        else:
            expected, history = self_predicted(word, self.history), last_seven(word)
        self.expected = prbs7_next(self.history, 64)[0]
        lose = self.sync and self.word_in_sync and self.too_many
        mismatch, partial, halves = self.mismatch, self.partial, self.halves
        count_low, count_high, count_ones = self.count_low, self.count_high, self.count_ones
        count, pending = self.prbs_errors, self.pending
        word_total = sum(halves)

        self.mismatch = expected ^ word
        self.partial = [popcount((mismatch >> (8 * i)) & 0xFF) for i in range(8)]
        self.halves = [sum(partial[:4]), sum(partial[4:])]
        self.count_low = (count & 0x7F) + self.word_errors
        self.count_high = ((count >> 7) + 1) & 0x1FF
        self.count_ones = int(count >> 7 == 0x1FF)
        self.checked = int(not self.half)

        if not self.half:
            # word in; a word checked in sync with too many errors drops
            # sync two words late, and self-prediction restarts here
            self.mismatch_in_sync = self.sync
            self.history = history if self.sync and not lose else last_seven(word)
            self.halves_in_sync = self.partial_in_sync
            self.pending = int(self.word_in_sync and not self.clear)
            if lose:
                self.sync = 0
        else:
            self.partial_in_sync = self.mismatch_in_sync
            self.pending = 0
            self.word_errors = word_total
            self.too_many = int(word_total > SYNC_LOSS)
            self.word_in_sync = self.halves_in_sync
            if not self.sync and mismatch == 0 and self.history != 0:
                self.sync = 1

        # only words checked in sync count, so a preamble adds nothing
        if self.clear:
            self.prbs_errors, self.clear = 0, 0
        elif pending:
            if count_low >> 7 and count_ones:
                self.prbs_errors = ERROR_LIMIT
            else:
                high = count_high if count_low >> 7 else count >> 7
                self.prbs_errors = (high << 7) | (count_low & 0x7F)

    # ------------------------------------------------------------------------
    # Burst sequencer, loop filter and calibration
    # ------------------------------------------------------------------------

    def _sequence(self, votes, data_count, edge_count, burst_start):
        reg = self.registers

        # The time-out compare is registered, so the acquisition time-out is
        # taken a word after the count reaches it.
        expired = self.expired
        self.expired = int(not burst_start and self.words >= reg.timeout + ACQUIRE_WORDS)
        if burst_start:
            self._start(reg)
            return

        # acquisition time-out, also after detection
        acquiring = not self.locked and not self.cal_active and self.state in (SEARCH, TRACK)
        if acquiring:
            if expired:
                self.state, self.timed_out = TIMEOUT, 1
                return
            self.words += 1

        if self.state == DETECT:
            self._detect(reg, data_count, edge_count)
        elif self.state == SEARCH:
            self._search(reg, votes)
        elif self.state in (TRACK, SWEEP):
            self._track(reg, votes, data_count)

    def _start(self, reg):
        self.state = DETECT
        self.words = self.wait = self.search_votes = 0
        self.data_sum = self.edge_sum = 0
        self.shifted = self.locked = self.timed_out = self.cal_failed = 0
        self.freq = self.vote_sum = self.decimated = 0
        self.cal_active = reg.calibrate
        self.cal_code = 0
        self.cal_point = SWEEP_POINTS // 2
        self.best_width = self.best_code = self.code_done = 0
        self.ctle = 0 if reg.calibrate else reg.ctle_table[reg.channel]

    def _set_c(self, c):
        self.phase = (c % CODES) << FRACTION
        self.loaded = 1

    @staticmethod
    def _settle(reg):
        return max(reg.settle, SETTLE_MIN)

    @staticmethod
    def _limited(value):
        return max(-FREQ_LIMIT, min(FREQ_LIMIT, value))

    def _detect(self, reg, data_count, edge_count):
        if self.words >= reg.timeout:
            self.state, self.timed_out = TIMEOUT, 1
            return
        self.words += 1
        if self.wait:
            self.wait -= 1
            return

        # transitions in the last two words
        data_total, edge_total = self.data_sum + data_count, self.edge_sum + edge_count
        self.data_sum, self.edge_sum = data_count, edge_count
        if edge_total >= reg.detect_min and edge_total > data_total and not self.shifted:
            # Data samplers nearer the crossing than the edge samplers. The
            # edges have shown the burst, so the search starts at once and
            # its first step waits as after a search load.
            self._set_c(self.c + SHIFT_CODES)
            self.shifted, self.state, self.step_size = 1, SEARCH, SEARCH_FIRST
            self.wait, self.search_votes = self._settle(reg), 0
        elif data_total >= reg.detect_min:
            self.state, self.step_size = SEARCH, SEARCH_FIRST
            self.wait, self.search_votes = SEARCH_VOTES - 1, 0

    def _search(self, reg, votes):
        # each step votes on its last SEARCH_VOTES words
        total = self.search_votes + votes
        if self.wait < SEARCH_VOTES:
            self.search_votes = total
        if self.wait:
            self.wait -= 1
            return
        self._set_c(self.c + sign(total) * self.step_size)
        self.search_votes = 0
        self.wait = self._settle(reg)
        if self.step_size == 1:
            # No wait here, so that tracking takes up drift at once. The
            # fast words that follow carry votes from before the last step,
            # so lock waits the latency after them.
            self.state, self.wait = TRACK, 0
            self.vote_sum = self.decimated = self.lock_count = self.fast_count = 0
            self.since = self.edges = 0
            self.freq = 0
        else:
            self.step_size >>= 1

    def _track(self, reg, votes, data_count):
        if self.wait:
            self.wait -= 1
            return

        # The first FAST_WORDS words decide every word, to catch up the
        # drift that builds up during the search before lock.
        fast = self.state == TRACK and not self.locked and self.fast_count < FAST_WORDS
        if fast:
            self.fast_count += 1
        counting = self.state == TRACK and not self.locked and not fast
        rescale = counting and self.since == 0
        restart = counting and self.since == LOCK_WAIT - 1

        # loop filter
        total = self.vote_sum + votes
        decided = fast or self.decimated + 1 == reg.decimation
        if decided:
            direction = sign(total)
            self.phase = (self.phase + self.freq + direction * HALF_CODE) % (1 << PHASE_BITS)
            if direction:
                self.freq = self._limited(self.freq + direction * reg.integral_gain)
            self.vote_sum = self.decimated = 0
        elif restart:
            self.vote_sum = self.decimated = 0
        else:
            # two-bit counter, as in the RTL, when D is lowered mid-count
            self.vote_sum, self.decimated = total, (self.decimated + 1) % 4
        if not decided and rescale:
            # freq was learnt a word at a time in the fast words
            self.freq = self._limited(self.freq * reg.decimation)

        # lock and calibration sweep
        if self.state == SWEEP:
            self._sweep(reg)
        elif counting:
            self._count_lock(reg, decided, data_count)

    def _count_lock(self, reg, decided, data_count):
        """The votes of the words sampled before the last fast word's code
        was in force are dropped, and lock counts the decisions after them
        that saw transitions."""
        since, edges = self.since, self.edges or data_count != 0
        self.since = min(since + 1, LOCK_WAIT)
        self.edges = int(edges and since != LOCK_WAIT - 1)
        if not decided:
            return
        self.edges = 0
        if since != LOCK_WAIT or not edges:
            return
        self.lock_count += 1
        if self.lock_count < LOCK_DECISIONS:
            return
        if self.cal_active:
            self.state, self.cal_point, self.cal_wait = SWEEP, 0, self._settle(reg)
            self.cal_count = self.cal_error = self.run = self.best_run = 0
        else:
            self.locked = 1

    def _sweep(self, reg):
        if self.code_done:
            self._code_done(reg)
            return
        if self.cal_wait:
            self.cal_wait -= 1
            return
        if not self.checked:
            return
        error = self.cal_error or self.word_errors != 0
        if self.cal_count + 1 < reg.cal_words:
            self.cal_count, self.cal_error = self.cal_count + 1, int(error)
            return
        self.cal_count = self.cal_error = 0
        longer = max(self.best_run, self.run + 1)
        self.run = 0 if error else self.run + 1
        self.best_run = self.best_run if error else longer
        if self.cal_point != SWEEP_POINTS - 1:
            self.cal_point += 1
            self.cal_wait = self._settle(reg)
        else:
            self.code_done = 1

    def _code_done(self, reg):
        """Bookkeeping of a CTLE code, a cycle after its last point."""
        self.code_done = 0
        best = self.best_run
        self.cal_result[self.cal_code] = best
        widest = max(best, self.best_width)
        if best > self.best_width:
            self.best_width, self.best_code = best, self.cal_code
        self.cal_point = SWEEP_POINTS // 2
        if self.cal_code + 1 < CTLE_CODES:
            self.cal_code += 1
            self.ctle = self.cal_code
            self.state, self.step_size, self.wait = SEARCH, SEARCH_FIRST, self._settle(reg)
        elif widest >= reg.cal_width:
            self.ctle = self.best_code
            reg.ctle_table[reg.channel] = self.best_code
            self.cal_active = 0
            self.words = 0
            self.state, self.step_size, self.wait = SEARCH, SEARCH_FIRST, self._settle(reg)
        else:
            self.cal_active = 0
            self.cal_failed = 1
            self.state = FAILED
