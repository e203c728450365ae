#!/usr/bin/env python3
# ============================================================================
# benches/lane.py : transistor lane over a link channel
# ============================================================================
import argparse
import json
import os
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fanburst import (agreement, asymmetry, channel, characterise, eye, interpolator, lane,  # noqa: E402
                      model, spice, thermal, wave)
sys.path.insert(0, str(ROOT / "tb"))
import train  # noqa: E402

CELLS      = ["rx_term", "ctle", "la", "clkrx", "pi", "sampler", "divider", "divider_in", "demux",
              "demux_in", "demux_clock_in", "c2c", "deser", "wclk", "bias"]
CHANNEL    = "long"
TRAIN_SEED = 1
PHASE0     = lane.CLOCK_EDGE / 2  # bench phase 0 crosses half an edge after its start
READ_AFTER = 250e-12              # sampler output read after its clock edge
BEHAVIOURAL_DESER = "behavioural CMOS 1:4 deserialiser"

# Transient settings: integration options and largest step. The lane runs
# once, on the frozen thermal state (fanburst.thermal), and a lost step
# fails the bench. KLU has failed at the first time point of this deck, so
# the default solver runs it. A largest step of 10 ps has lost the step.
SETTINGS = ("method=trap itl4=100", 5e-12)

TYPICAL_HEADER = """\
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_esd.lib
.temp 27
.param vdd=1.2 vcc=2.5
"""


# ----------------------------------------------------------------------------
# Behavioural set-up
# ----------------------------------------------------------------------------

def behavioural(transistors):
    """Typical-corner context with stand-ins from benches/behav, except the
    cells named in transistors, which come from cells/."""
    unknown = sorted(set(transistors) - set(CELLS))
    if unknown:
        raise SystemExit(f"unknown cells: {', '.join(unknown)}")
    folder = ROOT / "build" / "lane-behav"
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(spice.PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    (folder / "header.sp").write_text(TYPICAL_HEADER.format(models=models))
    lines = [f".include {ROOT / 'benches' / 'behav' / 'primitives.sp'}"]
    for cell in CELLS:
        source = ROOT / "cells" if cell in transistors else ROOT / "benches" / "behav"
        path = source / f"{cell}.sp"
        if not path.exists():
            raise SystemExit(f"{path} is missing")
        lines.append(f".include {path}")
    (folder / "netlist.sp").write_text("\n".join(lines) + "\n")
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.sp"),
                      SIGNOFF_NETLIST=str(folder / "netlist.sp"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                      SIGNOFF_VDD="1.2", SIGNOFF_VCC="2.5", SIGNOFF_TEMP="27")


# ----------------------------------------------------------------------------
# Characterisation and model
# ----------------------------------------------------------------------------

def characterisation(corner, channel_name=CHANNEL):
    loads = characterise.pin_loads()
    front = characterise.front_end(loads, f"channel_{channel_name}")
    offset = characterise.sampler_offset(front["levels"]["ctle_out_v"])
    delays = characterise.clock_delays(PHASE0)
    char = {"corner": corner, "ctle": front["ctle"], "la": front["la"],
            "sampler_offset_s": offset, "clock_delay_s": delays,
            "code_delay_s": characterise.code_delay()}
    return char, loads


def lane_codes(characterisation_file, folder, channel_name=CHANNEL):
    """CTLE code and the four interpolator codes the lane runs on.

    The RTL runs one burst in Icarus against the link model built from this
    corner's characterisation, with the bench phases where the lane has
    them, and calibrates the CTLE code on the way. Returns (ctle_code, codes,
    the training result).
    """
    result = train.train(characterisation_file, channel_name, folder / "codes.json", calibrate=True,
                         seed=TRAIN_SEED, build_dir=folder / "build", phase0_s=PHASE0)
    if not result["locked"] or result["timed_out"] or result["cal_failed"]:
        raise lane.LaneError(f"the logic did not lock on the model: {result}")
    codes = {name: int(result[name]) for name in ("pi_d0", "pi_e0", "pi_d1", "pi_e1")}
    return int(result["ctle_code"]), codes, result


def model_codes(char):
    """Codes from the model's eye alone, printed beside the logic's: the CTLE
    code with the widest eye and the interpolator code nearest its centre."""
    ctle_code, _ = model.choose_ctle(char)
    middle = model.centre(char, ctle_code)
    code, _ = model.choose_phase(char, middle, PHASE0)
    return ctle_code, lane.pi_codes(code)


# ----------------------------------------------------------------------------
# Transistor lane
# ----------------------------------------------------------------------------

def expanded(path):
    """Text of a netlist with its .include lines replaced by the files."""
    lines = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include"):
            lines += Path(line.split(None, 1)[1].strip()).read_text().splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


def lane_deck(run, bits, ctle_code, codes, loads, channel_name=CHANNEL):
    netlist = expanded(Path(spice.corner()["netlist"]))
    if BEHAVIOURAL_DESER in netlist:
        # the behavioural deser stands in whole, and once for the idle ones
        stage = lane.input_stage(netlist, "deser", "deser_in_idle", None)
    else:
        stage = lane.input_stage(netlist, "deser", "deser_in_idle", lane.DESER_INPUT, lane.DESER_PINS,
                                 lane.DESER_IDLE)
    deck = lane.lane(bits, ctle_code, codes, loads, stage, channel=f"channel_{channel_name}")
    vectors = ["v(ctle_outp)", "v(ctle_outn)", "v(datap)", "v(datan)"]
    for name, *_ in lane.PI_TABLE:
        vectors += [f"v({name}p)", f"v({name}n)"]
    for name in lane.SAMPLERS:
        vectors += [f"v({name}_qp)", f"v({name}_qn)"]
    vectors += ["v(div_obp)", "v(div_obn)", "v(div_ocp)", "v(div_ocn)", "v(stream)", "v(bitclk)",
                "v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(wordclk)"]

    # supply power once the supplies are up
    window = f"from={lane.STARTED:g} to={run.stop:.6g}"
    measures = [f".meas tran i_vcc avg i(vcc) {window}", f".meas tran i_vdd avg i(vdd) {window}"]
    for name, _, has_vcc, has_vdd in deck.instances:
        for supply, present in (("vcc", has_vcc), ("vdd", has_vdd)):
            if present:
                measures.append(f".meas tran i_{name}_{supply} avg i(vi_{name}_{supply}) {window}")
    setting, largest = SETTINGS
    body = "\n".join([f".options rshunt=1e9 {setting}", deck.text(), *measures, ".control",
                       f"tran {characterise.TRAN_STEP:g} {run.stop:.6g} 0 {largest:g}",
                       f"wrdata lane.dat {' '.join(vectors)}", ".endc"])
    return deck, body, [vector[2:-1] for vector in vectors]


def run_lane(body, channel_name=CHANNEL):
    """The lane transient, once, on the corner's frozen thermal state."""
    channel_file = characterise.channel_file(f"channel_{channel_name}")
    return spice.run("lane", body, includes=[channel_file])


def measure(table, run, bits, char, ctle_code, codes, vdd):
    figures = {}
    time = table["time"]
    count = run.first + run.counted
    offset = char["sampler_offset_s"]
    clocks, outputs = {}, {}
    for name, *_, plus, minus, _ in lane.PI_TABLE:
        clocks[plus] = table[f"{name}p"] - table[f"{name}n"]
        clocks[minus] = -clocks[plus]
    for name in lane.SAMPLERS:
        outputs[name] = table[f"{name}_qp"] - table[f"{name}_qn"]

    # transistor eye centre of bit 0 at the sampler inputs
    sampler_starts = model.period_starts(char, ctle_code, count, run.first, at_sampler=True)
    data_wave = table["datap"] - table["datan"]
    centre = eye.bit_centre(time, data_wave, sampler_starts, bits, run.first)

    # data samplers against the bits designed for their decision instants
    decisions = {sampler: lane.decisions(time, clocks[f"d{sampler}"], outputs[f"d{sampler}"], READ_AFTER)
                 for sampler in range(4)}
    first_instants = decisions[0][0][decisions[0][0] > lane.STARTED]
    lag = agreement.lane_lag(first_instants, offset, centre)
    errors, compared, transistor, counted = 0, 0, {}, {}
    for sampler, (instants, decided) in decisions.items():
        designed = agreement.designed_bits(instants, offset, centre, sampler, lag)
        window = (instants > lane.STARTED) & (designed >= run.first) & (designed < count)
        errors += int(np.count_nonzero(decided[window] != bits[designed[window]]))
        compared += int(np.count_nonzero(window))
        transistor[sampler] = agreement.decision_error(instants[window], offset, centre, sampler, lag)
        counted[f"d{sampler}"] = instants[window]
    figures["sampler_errors"] = errors
    figures["sampler_bits"] = compared
    figures["lane_lag_ui"] = lag

    # edge sampler Es reads the boundary after bit 4n + s, counted where
    # both bits beside it are
    for sampler in range(4):
        name = f"e{sampler}"
        instants, _ = lane.decisions(time, clocks[name], outputs[name], READ_AFTER)
        before = agreement.designed_bits(instants - lane.UI / 2, offset, centre, sampler, lag)
        counted[name] = instants[(instants > lane.STARTED) & (before >= run.first) & (before + 1 < count)]

    # every sampler's output where it is read, against its nominal swing
    swings = {name: lane.swing_fractions(time, outputs[name], counted[name], READ_AFTER)
              for name in lane.SAMPLERS}
    for name, values in swings.items():
        figures[f"sampler_swing_min_frac_{name}"] = float(np.min(values))
    _, figures["sampler_swing_min_frac"] = lane.smallest_swing(swings)
    figures["sampler_swing_nominal_mv"] = 1e3 * lane.SAMPLER_SWING

    # the D2 stream, read where the logic captures it
    instants, _ = lane.decisions(time, clocks[lane.STREAM_SAMPLER], outputs[lane.STREAM_SAMPLER], READ_AFTER)
    instants = instants[(instants > lane.STARTED) & (instants + READ_AFTER + lane.PERIOD < time[-1])]
    designed = agreement.designed_bits(instants, offset, centre, 2, lag)
    demuxed = lane.demux_outputs(instants, table["div_ocp"] - table["div_ocn"], time, READ_AFTER)
    carried = designed[(demuxed == lane.STREAM_OUTPUT) & (designed >= 0) & (designed < bits.size)]
    outputs_q = [table[f"q{index}"] for index in range(4)]
    _, words, setup, hold = lane.read_words(time, outputs_q, table["wordclk"], vdd, lane.STARTED)
    errors, stream_counted, latency = lane.stream_errors(bits, carried, words, run.first, run.counted)
    figures["stream_errors"] = errors
    figures["stream_bits"] = stream_counted
    figures["stream_latency_bits"] = latency
    figures["word_setup_ns"] = 1e9 * setup
    figures["word_hold_ns"] = 1e9 * hold

    # group B's stream into its deser at the pins, and the spacing of the
    # two demux clocks, since group A carries no stream in the lane
    shifts = wave.crossings(time, table["bitclk"], 0.5 * vdd, +1)
    shifts = shifts[shifts > lane.STARTED]
    changes = wave.crossings(time, table["stream"], 0.5 * vdd)
    setup, hold = lane.margins(shifts, changes[changes > lane.STARTED])
    figures["group_b_setup_ps"] = 1e12 * setup
    figures["group_b_hold_ps"] = 1e12 * hold
    group_a = wave.crossings(time, table["div_obp"] - table["div_obn"], 0.0, +1)
    group_b = wave.crossings(time, table["div_ocp"] - table["div_ocn"], 0.0, +1)
    group_a = group_a[group_a > lane.STARTED]
    following = np.searchsorted(group_b, group_a)
    keep = following < group_b.size
    if not np.any(keep):
        raise lane.LaneError("no group B demux clock edge follows group A's")
    figures["demux_clock_spacing_ps"] = 1e12 * float(np.mean(group_b[following[keep]] - group_a[keep]))

    # CTLE eye over the counted bits, transistors and model
    starts = model.period_starts(char, ctle_code, count, run.first, at_sampler=False)
    ctle_wave = table["ctle_outp"] - table["ctle_outn"]
    measured = eye.measure(time, ctle_wave, starts)
    predicted = model.predict(char, ctle_code, bits[:count])
    modelled = eye.measure(predicted.time, predicted.ctle, starts)
    figures["ctle_eye_height_mv"] = measured.height_mv
    figures["ctle_eye_width_ui"] = measured.width_ui
    figures["ctle_eye_level_mv"] = 1e3 * measured.level_v
    figures["model_eye_height_mv"] = modelled.height_mv
    figures["model_eye_width_ui"] = modelled.width_ui
    figures["eye_height_gap_pct"] = agreement.eye_gap(modelled.height_mv, measured.height_mv)
    figures["eye_width_gap_pct"] = agreement.eye_gap(modelled.width_ui, measured.width_ui)
    front = asymmetry.measure(time, data_wave, sampler_starts)
    figures["sampler_input_level_mv"] = 1e3 * front.level_v
    figures["sampler_input_skew_ps"] = 1e12 * front.skew_s

    # each data sampler's decision instant against eye centre, not folded
    # within a UI, on transistors and in the model for its own code and output
    middle = model.centre(char, ctle_code)
    expected = {}
    for sampler in range(4):
        name, minus = lane.data_clock(sampler)
        instant = agreement.model_instant(PHASE0, char["clock_delay_s"], codes[name], minus, offset)
        expected[sampler] = agreement.model_sampler_error(instant, middle, sampler, lag)
    gaps, worst = agreement.phase_gaps(transistor, expected)
    for sampler in range(4):
        figures[f"phase_transistor_d{sampler}_ui"] = transistor[sampler] / lane.UI
        figures[f"phase_model_d{sampler}_ui"] = expected[sampler] / lane.UI
        figures[f"phase_gap_d{sampler}_ui"] = gaps[sampler]
    figures["phase_gap_ui"] = worst
    figures["centre_shift_ps"] = 1e12 * (centre - middle)
    d0_edges = wave.crossings(time, clocks["d0"], 0.0, +1)
    arrival = np.mean((d0_edges[d0_edges > lane.STARTED] - PHASE0 - char["clock_delay_s"][codes["pi_d0"]]
                       + lane.PERIOD / 2) % lane.PERIOD - lane.PERIOD / 2)
    figures["clock_shift_ps"] = 1e12 * float(arrival)

    # data to edge spacing of each sampler pair
    for index in range(4):
        data_edges = wave.crossings(time, clocks[f"d{index}"], 0.0, +1)
        edge_edges = wave.crossings(time, clocks[f"e{index}"], 0.0, +1)
        data_edges = data_edges[data_edges > lane.STARTED]
        following = np.searchsorted(edge_edges, data_edges)
        keep = following < edge_edges.size
        if not np.any(keep):
            raise lane.LaneError(f"no edge sampler crossing follows D{index}")
        spacing = edge_edges[following[keep]] - data_edges[keep]
        figures[f"spacing_d{index}_ps"] = 1e12 * float(np.mean(spacing))

    # each interpolator's minus-output samplers against its plus-output ones
    for name, *_, plus, minus, _ in lane.PI_TABLE:
        skew = interpolator.duty_error(time, clocks[plus], [(lane.STARTED, time[-1])], lane.PERIOD)
        figures[f"output_skew_{name}_ps"] = 1e12 * skew
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/lane.py")
    parser.add_argument("--behavioural", action="store_true",
                        help="run at typical outside signoff, on the stand-ins in benches/behav")
    parser.add_argument("--channel", default=CHANNEL, choices=sorted(channel.CHANNELS),
                        help="link channel, the long one for the judged rows")
    parser.add_argument("--transistors", default="",
                        help="with --behavioural, comma-separated cells taken from cells/")
    args = parser.parse_args(argv)
    if args.behavioural:
        behavioural([name for name in args.transistors.split(",") if name])
    elif args.transistors:
        raise SystemExit("--transistors needs --behavioural")

    ctx = spice.corner()
    figures = {}

    raw, loads = characterisation(ctx["name"], args.channel)
    (ctx["dir"] / "characterisation.json").write_text(json.dumps(model.to_json(raw)))
    char = model.characterisation(raw)
    figures["characterisation_cpu_s"] = spice.cpu_seconds()
    training = ctx["dir"] / "train"
    training.mkdir(parents=True, exist_ok=True)
    ctle_code, codes, trained = lane_codes(ctx["dir"] / "characterisation.json", training, args.channel)
    figures["ctle_code"] = ctle_code
    for name, code in codes.items():
        figures[f"code_{name}"] = code
    figures["train_words"] = trained["words"]
    figures["train_data_phase_ui"] = trained["data_phase_ui"]
    eye_ctle, eye_codes = model_codes(char)
    figures["model_ctle_code"] = eye_ctle
    figures["model_code_pi_d0"] = eye_codes["pi_d0"]
    _, ctle_eyes = model.choose_ctle(char)
    for code, result in ctle_eyes.items():
        figures[f"model_eye_width_ui_c{code}"] = result.width_ui
    figures["sampler_offset_ps"] = 1e12 * char["sampler_offset_s"]
    figures["clock_delay_ps"] = 1e12 * char["clock_delay_s"][codes["pi_d0"]]
    for key, value in loads.items():
        figures[f"load_{key}_ff"] = 1e15 * value

    # run length from the channel's delay and the front end's
    delay = channel.delay(args.channel)
    arrival = model.arrival(char, ctle_code, at_sampler=True)
    if arrival < delay:
        raise lane.LaneError(f"front-end arrival {arrival:.4g} s is shorter than the channel's delay")
    run = lane.plan(arrival)
    bits = lane.pattern(run)
    figures["channel_delay_ns"] = 1e9 * delay
    figures["channel_loss_db"] = channel.loss_db(args.channel)
    figures["arrival_ns"] = 1e9 * arrival
    figures["bits_simulated"] = run.bits

    deck, body, names = lane_deck(run, bits, ctle_code, codes, loads, args.channel)
    folder, log = run_lane(body, args.channel)
    figures["lane_attempt"] = 0
    figures.update(thermal.figures("lane"))
    figures["transient_cpu_s"] = spice.cpu_seconds() - figures["characterisation_cpu_s"]
    values = spice.measures(log)
    table = spice.load_table(folder / "lane.dat", names)
    if table["time"][-1] < run.stop * 0.999:
        raise lane.LaneError("the lane transient stopped early")
    figures.update(measure(table, run, bits, char, ctle_code, codes, ctx["vdd"]))

    # power: lane supplies plus the instances the full slice adds
    i_vcc, i_vdd = characterise.need(values, "i_vcc", "i_vdd")
    lane_mw = -1e3 * (ctx["vcc"] * i_vcc + ctx["vdd"] * i_vdd)
    by_cell = lane.cell_power(deck.instances, values, ctx["vcc"], ctx["vdd"],
                              [f"c2c_{lane.STREAM_SAMPLER}"], deck.copies)
    total, parts = lane.power_sum(lane_mw, by_cell, lane.extra_instances(deck.counts()))
    figures["power_mw"] = total
    for part, value in parts.items():
        figures[f"power_{part}_mw"] = value
    for cell, value in sorted(by_cell.items()):
        figures[f"power_each_{cell}_mw"] = value

    figures["cpu_s"] = spice.cpu_seconds()
    spice.report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lane.LaneError, train.TrainingError, ValueError, KeyError,
            OSError) as error:
        traceback.print_exc()
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
