# ============================================================================
# fanburst/thermal.py : frozen HBT temperature rise for transients
# ============================================================================
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fanburst import lane, spice, wave

ROOT = Path(__file__).resolve().parent.parent

# Fixture codes. CTLE degeneration carries no current with the pair
# balanced, so any code serves. Code 16 puts every interpolator in the
# middle of a quadrant, where its I and Q pairs each carry about half
# their weight, the mean over a sweep of codes.
CTLE_CODE = 4
PI_CODE   = 16

# The same aids as the characterisation's operating points, in turn
AIDS     = ["rshunt=1e9", "rshunt=1e10", "rshunt=1e8"]
OP_START = "noopiter"

# A rise outside this range is a failed operating point, not heat
RISE_RANGE = (-0.5, 60.0)

# The fixture's balance must hold each pair within this, K
PAIR_LIMIT = 1.0

MODEL = "npn13g2"


class ThermalError(spice.SimulationError):
    pass


@dataclass(frozen=True)
class State:
    temp: float          # ambient, C
    netlist: Path        # frozen copy of the cell netlist
    rises: dict          # cell: {device: rise in K}
    pair_rise_k: float   # largest rise difference within one pair
    pair: str            # instance and emitter node of that pair
    devices: int         # npn13G2 instances frozen in the netlist
    cpu_s: float = 0.0   # CPU time of the fixture's operating point


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

def expanded(text):
    """Netlist text with its .include lines replaced by the files."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".include"):
            path = Path(line.split(None, 1)[1].strip().strip('"'))
            lines += expanded(path.read_text()).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


def logical_lines(lines):
    """Lines with their '+' continuations joined, as (first index, text)."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            first, text = joined[-1]
            joined[-1] = (first, text + " " + line[1:])
        else:
            joined.append((index, line))
    return joined


def is_hbt(tokens):
    return bool(tokens) and tokens[0][0] in "Xx" and any(token.lower() == MODEL for token in tokens[1:])


def code_part(line):
    return line.split("$", 1)[0].split(";", 1)[0]


def subcircuits(text):
    """Subcircuits of a netlist: name -> (ports, [(device, pins, params)]) of
    its npn13G2 instances, pins being c, b, e and bn."""
    cells = {}
    current = None
    for _, line in logical_lines(text.splitlines()):
        tokens = code_part(line).split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ThermalError(f"subcircuit {tokens[1]} opens inside {current}")
            current = tokens[1].lower()
            if current in cells:
                raise ThermalError(f"subcircuit {current} is defined twice")
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            cells[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif is_hbt(tokens) and current is not None:
            model = [token.lower() for token in tokens].index(MODEL)
            if model != 5:
                raise ThermalError(f"npn13G2 instance without four pins: {line}")
            params = {key.lower(): value for key, _, value in
                      (token.partition("=") for token in tokens[6:]) if value}
            cells[current][1].append((tokens[0].lower(), [token.lower() for token in tokens[1:5]],
                                      params))
    if current is not None:
        raise ThermalError(f"subcircuit {current} has no .ends")
    return cells


def frozen(text, rises):
    """The netlist with every npn13G2 instance inside a subcircuit set to
    selft=0 and its rise as dtemp. rises maps cell to device to kelvin.

    An instance continued on '+' lines gets the two on its last line.
    """
    lines = text.splitlines()
    joined = logical_lines(lines)
    current = None
    for number, (_, line) in enumerate(joined):
        tokens = code_part(line).split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            current = tokens[1].lower()
        elif head == ".ends":
            current = None
        elif is_hbt(tokens):
            if current is None:
                raise ThermalError(f"npn13G2 instance outside a subcircuit: {line}")
            keys = {token.split("=", 1)[0].lower() for token in tokens if "=" in token}
            if keys & {"selft", "dtemp"}:
                raise ThermalError(f"instance already sets selft or dtemp: {line}")
            device = tokens[0].lower()
            try:
                rise = rises[current][device]
            except KeyError:
                raise ThermalError(f"no rise for {device} in {current}") from None
            last = joined[number + 1][0] - 1 if number + 1 < len(joined) else len(lines) - 1
            code, mark, comment = lines[last].partition("$")
            lines[last] = f"{code.rstrip()} selft=0 dtemp={rise:.4f}" + (f" {mark}{comment}" if mark else "")
    return "\n".join(lines) + "\n"


def check_frozen(text):
    """Number of npn13G2 instances; each must carry selft=0 and a dtemp."""
    count = 0
    for _, line in logical_lines(text.splitlines()):
        tokens = code_part(line).split()
        if not is_hbt(tokens):
            continue
        params = {key.lower(): value for key, _, value in
                  (token.partition("=") for token in tokens) if value}
        if params.get("selft") != "0":
            raise ThermalError(f"npn13G2 instance keeps its self-heating: {line.strip()}")
        try:
            float(params["dtemp"])
        except (KeyError, ValueError):
            raise ThermalError(f"npn13G2 instance has no dtemp: {line.strip()}") from None
        count += 1
    return count


# ----------------------------------------------------------------------------
# Balanced fixture
# ----------------------------------------------------------------------------

def fixture():
    """The lane's HBT cells at full supplies with every differential input
    and clock balanced, as deck lines, and the instances by cell.

    The driver stands at its common mode behind 50 ohm on each pad, and
    each bench phase pair at its common mode. Every latch then sits with
    both halves of its tails equal, as it does on average when clocked. The
    CMOS deserialiser cells carry no HBT and are left out. The converters'
    CMOS side sits on vddr, held at zero, because its operating point
    fails at full supply and their input followers do not depend on it.
    """
    deck = lane.Deck()
    deck.add("Vcc vcc 0 {vcc}", "Vccr vccr vcc 0", "Vdd vdd 0 {vdd}", "Iref iref 0 100u",
             "Vddr vddr 0 0")

    # far end and front end
    deck.add(f"Vdrv drv 0 {lane.DRIVER_CM}", "Rdrvp drv padp 50", "Rdrvn drv padn 50")
    deck.cell("term", "rx_term", "padp padn vcm", ibias=False)
    lines, pins = lane.ctle_pins("ctle", CTLE_CODE)
    deck.add(*lines)
    deck.cell("ctle", "ctle", f"padp padn ctle_outp ctle_outn {pins}", vdd=True)
    deck.cell("la", "la", "ctle_outp ctle_outn datap datan")

    # bench phases at their common mode
    for degrees in (0, 45, 90, 135):
        name = f"ph{degrees}"
        deck.add(f"V{name} {name} vcc -0.4", f"R{name}p {name} {name}p 50", f"R{name}n {name} {name}n 50")
        deck.cell(f"clkrx{degrees}", "clkrx", f"{name}p {name}n ck{degrees}p ck{degrees}n")

    # interpolators, samplers and dummy divider inputs
    codes = lane.pi_codes(PI_CODE)
    for name, inphase, quadrature, _, _, plus, minus, divides in lane.PI_TABLE:
        lines, pins = lane.code_pins(name, codes[name])
        deck.add(*lines)
        reference = deck.cell(name, "pi", f"{inphase}p {inphase}n {quadrature}p {quadrature}n "
                                          f"{name}p {name}n {pins}", vdd=True)
        deck.cell(plus, "sampler", f"datap datan {name}p {name}n {plus}_qp {plus}_qn")
        deck.cell(minus, "sampler", f"datap datan {name}n {name}p {minus}_qp {minus}_qn")
        if not divides:
            deck.cell(f"{name}_div", "divider_in", lane.dummy_clock_pins(name), ibias=reference)
    deck.cell("divider", "divider", f"{lane.dummy_clock_pins('pi_e0')} "
                                    "div_oap div_oan div_obp div_obn div_ocp div_ocn")

    # a demux on every sampler but one, which carries the demux input stage
    # and a demux clock input stage
    for name in lane.SAMPLERS:
        clock = "div_obp div_obn" if name in lane.GROUP_A else "div_ocp div_ocn"
        if name == lane.STREAM_SAMPLER:
            reference = deck.cell(f"dm_{name}", "demux_in", f"{name}_qp {name}_qn")
            deck.cell(f"dmc_{name}", "demux_clock_in", clock, ibias=reference)
            continue
        deck.cell(f"dm_{name}", "demux", f"{name}_qp {name}_qn {clock} "
                                         f"{name}_m0p {name}_m0n {name}_m1p {name}_m1n")
    deck.cell("c2c_data", "c2c", f"{lane.GROUP_A[0]}_m0p {lane.GROUP_A[0]}_m0n c2c_data_out",
              vdd=True)
    deck.cell("c2c_clock", "c2c", "div_oan div_oap c2c_clock_out", vdd=True)

    deck.end_bias()
    deck.instances.append(("bias", "bias", True, False))
    deck.add("Vi_bias_vcc vcc vcc_bias 0",
             "Xbias iref vcm " + " ".join(f"ib{index}" for index in range(lane.BIAS_OUTPUTS))
             + " vcc_bias 0 bias")
    instances = {}
    for name, cell, *_ in deck.instances:
        instances.setdefault(cell, []).append(f"x{name}".lower())
    return deck.lines, instances


def latch_pairs(devices):
    """Collector pairs of the cross-coupled pairs among a cell's devices."""
    pairs = []
    for index, (_, first, _) in enumerate(devices):
        for _, second, _ in devices[index + 1:]:
            if first[2] == second[2] and first[1] == second[0] and second[1] == first[0]:
                pairs.append((first[0], second[0]))
    return pairs


def balanced_latches(text):
    """The netlist with a 1 ohm resistor across every cross-coupled pair's
    collectors.

    With both clock halves equal a latch's hold pair has a loop gain above
    one, so gmin stepping leaves it on either side. The resistor carries no
    current at the balanced solution, so it only makes that one unique.
    """
    cells = subcircuits(text)
    out, current = [], None
    for line in text.splitlines():
        tokens = code_part(line).split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            current = tokens[1].lower()
        elif head == ".ends" and current is not None:
            for index, (left, right) in enumerate(latch_pairs(cells[current][1])):
                out.append(f"Rthermal_balance{index} {left} {right} 1")
            current = None
        out.append(line)
    return "\n".join(out) + "\n"


def header_cells(header):
    """Text of the cell files that the corner header includes, so that a
    configuration's bench fixtures are frozen with the rest."""
    parts = []
    for line in Path(header).read_text().splitlines():
        tokens = line.split(None, 1)
        if len(tokens) == 2 and tokens[0].lower() == ".include":
            path = Path(tokens[1].strip().strip('"'))
            if path.parent.name == "cells" and path.suffix == ".sp":
                parts.append(path.read_text())
    return "\n" + "\n".join(parts) if parts else ""


def fixture_netlist(text, needed):
    """Subcircuit text for the fixture: the bench's own cells, and for each
    cell the fixture needs that the bench lacks, its schematic in cells/,
    with every latch held balanced."""
    present = subcircuits(text)
    parts = [text]
    for cell in sorted(needed - set(present)):
        path = ROOT / "cells" / f"{cell}.sp"
        if not path.exists():
            raise ThermalError(f"cell {cell} is neither in the netlist nor in cells/")
        parts.append(path.read_text())
    return balanced_latches("\n".join(parts))


# ----------------------------------------------------------------------------
# Operating point and rises
# ----------------------------------------------------------------------------

def read_raw(path):
    """Real values of an ASCII raw file of one operating point, by name."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ThermalError(f"{path}: not an ASCII raw file") from None
    names = [line.split()[1].lower() for line in lines[names_at:names_at + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(fields) < count + 1:
        raise ThermalError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:count + 1]]
    except ValueError:
        raise ThermalError(f"{path}: a value is not a number") from None
    return dict(zip(names, values))


def node_value(values, path):
    for key in (f"v({path})", path):
        if key in values:
            return values[key]
    raise ThermalError(f"no value for the thermal node {path}")


def rises_from(values, cells, instances):
    """Rise of every device of every fixture instance: (cell, instance) ->
    {device: K}."""
    table = {}
    for cell, names in instances.items():
        devices = cells.get(cell, (None, []))[1]
        for name in names:
            rises = {}
            for device, _, _ in devices:
                rise = node_value(values, f"{name}.{device}.t")
                if not RISE_RANGE[0] <= rise <= RISE_RANGE[1]:
                    raise ThermalError(f"{name}.{device} rises {rise:g} K, outside "
                                       f"{RISE_RANGE[0]:g} to {RISE_RANGE[1]:g} K")
                rises[device] = rise
            table[(cell, name)] = rises
    return table


def pair_difference(cells, table):
    """Largest rise difference among devices that share an emitter node in
    one instance, and where it is. Returns (K, 'instance node')."""
    worst, where = 0.0, ""
    for (cell, name), rises in sorted(table.items()):
        groups = {}
        for device, pins, _ in cells[cell][1]:
            groups.setdefault(pins[2], []).append(rises[device])
        for node, group in sorted(groups.items()):
            if len(group) < 2:
                continue
            spread = max(group) - min(group)
            if spread > worst or not where:
                worst, where = spread, f"{name} {node}"
    return worst, where


def cell_rises(cells, table):
    """Mean rise of each device of each cell over the fixture's instances."""
    out = {}
    for cell, (_, devices) in cells.items():
        rows = [rises for (owner, _), rises in table.items() if owner == cell]
        if not devices:
            continue
        if not rows:
            raise ThermalError(f"cell {cell} holds npn13G2 devices but the fixture does not carry it")
        out[cell] = {device: sum(row[device] for row in rows) / len(rows) for device, _, _ in devices}
    return out


def operating_point(name, netlist, temp):
    """The fixture's operating point with self-heating, as raw values.

    It runs on the nominal devices, because a mismatch sample's latch
    leaves the balanced point and the state must hold each device's mean
    rise; the sample's own devices then run on that state.
    """
    lines, instances = fixture()
    body = [*lines, ".control", "op", "set filetype=ascii", "write thermal.raw", ".endc"]
    for attempt, aid in enumerate(AIDS):
        try:
            folder, _ = spice.run(name, "\n".join([f".options {aid} {OP_START}", *body]),
                                  temp=temp, netlist=netlist, nominal=True)
            return read_raw(folder / "thermal.raw"), instances
        except spice.SimulationError:
            if attempt == len(AIDS) - 1:
                raise


# ----------------------------------------------------------------------------
# Frozen state, once per temperature in a bench process
# ----------------------------------------------------------------------------

_states = {}


def state(temp=None):
    """Frozen state of the corner's cell netlist at temp (the corner's own
    when None), made on the first call and kept for the process."""
    ctx = spice.corner()
    temp = ctx["temp"] if temp is None else float(temp)
    key = round(temp, 6)
    if key in _states:
        return _states[key]
    label = f"thermal_{'m' if temp < 0 else ''}{abs(temp):g}".replace(".", "p")
    folder = Path(ctx["dir"]) / label
    folder.mkdir(parents=True, exist_ok=True)
    text = expanded(Path(ctx["netlist"]).read_text()) + header_cells(ctx["header"])
    cells = subcircuits(text)
    hot = [cell for cell, (_, devices) in cells.items() if devices]
    if not hot:
        result = State(temp, Path(ctx["netlist"]), {}, 0.0, "", 0)
        _states[key] = result
        return result

    _, instances = fixture()
    source = folder / "cells_self_heating.spice"
    source.write_text(fixture_netlist(text, set(instances)))
    start = spice.cpu_seconds()
    values, instances = operating_point(label, source, temp)
    cpu = spice.cpu_seconds() - start
    everything = subcircuits(source.read_text())
    table = rises_from(values, everything, instances)
    pair_k, pair = pair_difference(everything, table)
    rises = cell_rises(everything, table)
    rises = {cell: rises[cell] for cell in hot}
    netlist = folder / "cells_frozen.spice"
    netlist.write_text(frozen(text, rises))
    devices = check_frozen(netlist.read_text())
    result = State(temp, netlist, rises, pair_k, pair, devices, cpu)
    (folder / "rises.txt").write_text(table_text(result))
    hottest = max(rise for cell in rises.values() for rise in cell.values())
    print(f"frozen thermal state at {temp:g} C: {devices} npn13G2, hottest {hottest:.2f} K, "
          f"largest pair difference {pair_k:.3f} K ({pair}), fixture {cpu:.1f} CPU s", file=sys.stderr)
    if pair_k > PAIR_LIMIT:
        raise ThermalError(f"the balanced fixture leaves {pair_k:.3f} K within a pair ({pair}), "
                           f"above {PAIR_LIMIT:g} K")
    _states[key] = result
    return result


def figures(prefix="thermal"):
    """Figures of the states made in this process, worst over temperatures."""
    if not _states:
        raise ThermalError("no frozen state was made in this process")
    states = list(_states.values())
    return {f"{prefix}_frozen": 1,
            f"{prefix}_frozen_hbts": max(item.devices for item in states),
            f"{prefix}_pair_rise_k": max(item.pair_rise_k for item in states),
            f"{prefix}_hottest_k": max((rise for item in states for cell in item.rises.values()
                                        for rise in cell.values()), default=0.0)}


def table_text(result):
    """Rises by cell and device, for the run folder."""
    lines = [f"* frozen rises at {result.temp:g} C, K"]
    for cell, rises in sorted(result.rises.items()):
        for device, rise in sorted(rises.items()):
            lines.append(f"{cell:12s} {device:10s} {rise:8.3f}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Frozen against full self-heating
# ----------------------------------------------------------------------------

def crossing_shift(first, second, start=0.0, limit=20e-12):
    """Largest time between matching zero crossings of two (time, value)
    waveforms after start, signed as second minus first.

    Each crossing of first at least limit inside the window is matched with
    the nearest crossing of second in the same direction. A crossing with no
    partner within limit, or a waveform without crossings, raises.
    """
    stop = min(np.max(first[0]), np.max(second[0]))
    worst = 0.0
    found = False
    for direction in (+1, -1):
        ours = wave.crossings(*first, 0.0, direction)
        theirs = wave.crossings(*second, 0.0, direction)
        ours = ours[(ours > start + limit) & (ours < stop - limit)]
        if ours.size == 0:
            continue
        if theirs.size == 0:
            raise ThermalError("the second waveform does not cross zero")
        index = np.searchsorted(theirs, ours)
        left = theirs[np.clip(index - 1, 0, theirs.size - 1)]
        right = theirs[np.clip(index, 0, theirs.size - 1)]
        nearest = np.where(np.abs(left - ours) <= np.abs(right - ours), left, right)
        shift = nearest - ours
        if np.any(np.abs(shift) > limit):
            raise ThermalError(f"a crossing has no partner within {limit * 1e12:g} ps")
        found = True
        largest = shift[np.argmax(np.abs(shift))]
        if abs(largest) > abs(worst):
            worst = float(largest)
    if not found:
        raise ThermalError("the first waveform does not cross zero")
    return worst


def gain_change(first, second, start, stop, step=1e-12):
    """RMS of second over the RMS of first between start and stop, less one,
    in percent, both interpolated on one grid."""
    grid = np.arange(start, stop, step)
    if grid.size < 2:
        raise ThermalError("the comparison window is empty")
    levels = []
    for time, value in (first, second):
        time, value = np.asarray(time, float), np.asarray(value, float)
        if time.size < 2 or time[0] > start or time[-1] < stop or not np.all(np.isfinite(value)):
            raise ThermalError("a waveform does not cover the comparison window")
        levels.append(float(np.sqrt(np.mean(np.interp(grid, time, value) ** 2))))
    if levels[0] <= 0.0:
        raise ThermalError("the first waveform is flat")
    return 100.0 * (levels[1] / levels[0] - 1.0)
