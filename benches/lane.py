#!/usr/bin/env python3
# ============================================================================
# benches/lane.py : transistor lane over the long channel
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
from fanburst import channel, characterise, eye, lane, model, spice, wave  # noqa: E402

CELLS      = ["rx_term", "ctle", "la", "clkrx", "pi", "sampler", "divider", "demux",
              "demux_in", "c2c", "deser", "wclk", "bias"]
CHANNEL    = "long"
PHASE0     = lane.CLOCK_EDGE / 2  # bench phase 0 crosses half an edge after its start
READ_AFTER = 250e-12              # sampler output read after its clock edge

# Integration method and largest step, tried in turn. Gear at 10 ps is a
# little faster but has lost its step in the LA's input pair as the data
# arrived, so it only follows.
LADDER = [("trap", 5e-12), ("gear", 10e-12), ("gear", 4e-12)]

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

def characterisation(corner):
    loads = characterise.pin_loads()
    front = characterise.front_end(loads, f"channel_{CHANNEL}")
    offset = characterise.sampler_offset(front["levels"]["ctle_out_v"])
    delays = characterise.clock_delays(loads, PHASE0)
    char = {"corner": corner, "ctle": front["ctle"], "la": front["la"],
            "sampler_offset_s": offset, "clock_delay_s": delays}
    return char, loads


# ----------------------------------------------------------------------------
# Transistor lane
# ----------------------------------------------------------------------------

def lane_deck(run, bits, ctle_code, pi_code, loads):
    deck = lane.lane(bits, ctle_code, pi_code, loads, channel=f"channel_{CHANNEL}")
    vectors = ["v(ctle_outp)", "v(ctle_outn)", "v(datap)", "v(datan)"]
    for name, *_ in lane.PI_TABLE:
        vectors += [f"v({name}p)", f"v({name}n)"]
    for name in ("d0", "d1", "d2", "d3"):
        vectors += [f"v({name}_qp)", f"v({name}_qn)"]
    vectors += ["v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(wordclk)"]

    # supply power once the ramped supplies are up
    window = f"from={lane.STARTED:g} to={run.stop:.6g}"
    measures = [f".meas tran i_vcc avg i(vcc) {window}", f".meas tran i_vdd avg i(vdd) {window}"]
    for name, _, has_vcc, has_vdd in deck.instances:
        for supply, present in (("vcc", has_vcc), ("vdd", has_vdd)):
            if present:
                measures.append(f".meas tran i_{name}_{supply} avg i(vi_{name}_{supply}) {window}")
    bodies = ["\n".join([f".options rshunt=1e9 method={method}", deck.text(), *measures, ".control",
                          f"tran {characterise.TRAN_STEP:g} {run.stop:.6g} 0 {largest:g}",
                          f"wrdata lane.dat {' '.join(vectors)}", ".endc"])
              for method, largest in LADDER]
    return deck, bodies, [vector[2:-1] for vector in vectors]


def run_lane(bodies):
    """The lane transient with each setting of LADDER in turn.

    Each attempt has its own folder (lane, lane_1, ...), so the log of a
    lost step is kept beside the run that followed it.
    """
    channel_file = characterise.channel_file(f"channel_{CHANNEL}")
    for attempt, body in enumerate(bodies):
        name = "lane" if attempt == 0 else f"lane_{attempt}"
        try:
            folder, log = spice.run(name, body, includes=[channel_file])
            return folder, log, attempt
        except spice.SimulationError:
            if attempt == len(bodies) - 1:
                raise


def instance_power(deck, values, vcc, vdd):
    """mW of one instance of each cell in the lane.

    A cell's figure is the mean of its instances, except c2c, whose missing
    instances all convert data, so the data converter's own figure is used.
    """
    power = {}
    for name, cell, has_vcc, has_vdd in deck.instances:
        total = 0.0
        if has_vcc:
            total += vcc * characterise.need(values, f"i_{name}_vcc")[0]
        if has_vdd:
            total += vdd * characterise.need(values, f"i_{name}_vdd")[0]
        power[name] = 1e3 * total
    by_cell = {}
    for name, cell, _, _ in deck.instances:
        by_cell.setdefault(cell, []).append(power[name])
    each = {cell: float(np.mean(values)) for cell, values in by_cell.items()}
    each["c2c"] = power["c2c_data"]
    return each


def measure(table, run, bits, char, ctle_code, pi_code, vdd):
    figures = {}
    time = table["time"]

    # data samplers, D2 and D3 on the minus outputs
    clocks = {"d0": table["pi_d0p"] - table["pi_d0n"], "d2": table["pi_d0n"] - table["pi_d0p"],
              "d1": table["pi_d1p"] - table["pi_d1n"], "d3": table["pi_d1n"] - table["pi_d1p"],
              "e0": table["pi_e0p"] - table["pi_e0n"], "e2": table["pi_e0n"] - table["pi_e0p"],
              "e1": table["pi_e1p"] - table["pi_e1n"], "e3": table["pi_e1n"] - table["pi_e1p"]}
    streams = [lane.decisions(time, clocks[name], table[f"{name}_qp"] - table[f"{name}_qn"], READ_AFTER)
               for name in ("d0", "d1", "d2", "d3")]
    instants, received = lane.merge(streams)
    errors, counted, lag = lane.align(bits, received, run.first, run.counted)
    figures["sampler_errors"] = errors
    figures["sampler_bits"] = counted

    # full stream through D2's deserialiser
    outputs = [table[f"q{index}"] for index in range(4)]
    _, words, load_phase = lane.read_words(time, outputs, table["wordclk"], vdd)
    errors, counted, _ = lane.stream_errors(bits, words, 2, lane.STREAM_OUTPUT, run.first, run.counted)
    figures["stream_errors"] = errors
    figures["stream_bits"] = counted
    figures["stream_load_phase_ps"] = 1e12 * load_phase

    # CTLE eye over the counted bits, transistors and model
    count = run.first + run.counted
    starts = model.period_starts(char, ctle_code, count, run.first, at_sampler=False)
    ctle_wave = table["ctle_outp"] - table["ctle_outn"]
    measured = eye.measure(time, ctle_wave, starts)
    predicted = model.predict(char, ctle_code, bits[:count])
    modelled = eye.measure(predicted.time, predicted.ctle, starts)
    if not (measured.height_mv > 0 and measured.width_ui > 0):
        raise lane.LaneError("the transistor CTLE eye is closed, so the gaps cannot be taken")
    figures["ctle_eye_height_mv"] = measured.height_mv
    figures["ctle_eye_width_ui"] = measured.width_ui
    figures["model_eye_height_mv"] = modelled.height_mv
    figures["model_eye_width_ui"] = modelled.width_ui
    figures["eye_height_gap_pct"] = 100 * abs(modelled.height_mv - measured.height_mv) / measured.height_mv
    figures["eye_width_gap_pct"] = 100 * abs(modelled.width_ui - measured.width_ui) / measured.width_ui

    # decision instant against eye centre at the sampler inputs
    sampler_starts = model.period_starts(char, ctle_code, count, run.first, at_sampler=True)
    data_wave = table["datap"] - table["datan"]
    centre = sampler_starts[0] + eye.centre(time, data_wave, sampler_starts)
    window = (instants > sampler_starts[0]) & (instants < sampler_starts[-1])
    decided = instants[window] + char["sampler_offset_s"]
    transistor = float(np.mean((decided - centre + lane.UI / 2) % lane.UI - lane.UI / 2))
    middle = model.centre(char, ctle_code)
    _, predicted_error = model.choose_phase(char, middle, PHASE0)
    model_error = (predicted_error + lane.UI / 2) % lane.UI - lane.UI / 2
    figures["phase_transistor_ui"] = transistor / lane.UI
    figures["phase_model_ui"] = model_error / lane.UI
    figures["phase_gap_ui"] = abs(transistor - model_error) / lane.UI

    # the two halves of the gap: eye centre and clock arrival
    figures["centre_shift_ps"] = 1e12 * (((centre - middle) + lane.UI / 2) % lane.UI - lane.UI / 2)
    d0_edges = wave.crossings(time, clocks["d0"], 0.0, +1)
    arrival = np.mean((d0_edges[d0_edges > lane.STARTED] - PHASE0 - char["clock_delay_s"][pi_code]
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
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/lane.py")
    parser.add_argument("--behavioural", action="store_true",
                        help="run at typical outside signoff, on the stand-ins in benches/behav")
    parser.add_argument("--transistors", default="",
                        help="with --behavioural, comma-separated cells taken from cells/")
    args = parser.parse_args(argv)
    if args.behavioural:
        behavioural([name for name in args.transistors.split(",") if name])
    elif args.transistors:
        raise SystemExit("--transistors needs --behavioural")

    ctx = spice.corner()
    figures = {}

    raw, loads = characterisation(ctx["name"])
    (ctx["dir"] / "characterisation.json").write_text(json.dumps(model.to_json(raw)))
    char = model.characterisation(raw)
    ctle_code, ctle_eyes = model.choose_ctle(char)
    middle = model.centre(char, ctle_code)
    pi_code, _ = model.choose_phase(char, middle, PHASE0)
    figures["ctle_code"] = ctle_code
    figures["pi_code"] = pi_code
    for code, result in ctle_eyes.items():
        figures[f"model_eye_width_ui_c{code}"] = result.width_ui
    figures["sampler_offset_ps"] = 1e12 * char["sampler_offset_s"]
    figures["clock_delay_ps"] = 1e12 * char["clock_delay_s"][pi_code]
    for key, value in loads.items():
        figures[f"load_{key}_ff"] = 1e15 * value

    # run length from the channel's delay and the front end's
    delay = channel.delay(CHANNEL)
    arrival = model.arrival(char, ctle_code, at_sampler=True)
    if arrival < delay:
        raise lane.LaneError(f"front-end arrival {arrival:.4g} s is shorter than the channel's delay")
    run = lane.plan(arrival)
    bits = lane.pattern(run)
    figures["channel_delay_ns"] = 1e9 * delay
    figures["arrival_ns"] = 1e9 * arrival
    figures["bits_simulated"] = run.bits

    deck, bodies, names = lane_deck(run, bits, ctle_code, pi_code, loads)
    folder, log, attempt = run_lane(bodies)
    figures["lane_attempt"] = attempt
    values = spice.measures(log)
    table = spice.load_table(folder / "lane.dat", names)
    if table["time"][-1] < run.stop * 0.999:
        raise lane.LaneError("the lane transient stopped early")
    figures.update(measure(table, run, bits, char, ctle_code, pi_code, ctx["vdd"]))

    # power: lane supplies plus the instances the full slice adds
    i_vcc, i_vdd = characterise.need(values, "i_vcc", "i_vdd")
    lane_mw = -1e3 * (ctx["vcc"] * i_vcc + ctx["vdd"] * i_vdd)
    by_cell = instance_power(deck, values, ctx["vcc"], ctx["vdd"])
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
    except (spice.SimulationError, lane.LaneError, ValueError, KeyError, OSError) as error:
        traceback.print_exc()
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
