# ============================================================================
# tests/test_laff.py : solver and step ladder of the laff bench
# ============================================================================
import pytest


OP_FAILURE = """Warning: source stepping failed
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
"""
STALL = "doAnalyses: TRAN:  Timestep too small; time = 5.385e-10, timestep = 5e-24\n"


@pytest.fixture()
def bench(load_bench, monkeypatch, tmp_path):
    module = load_bench("laff")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return module


def scripted(bench, monkeypatch, tmp_path, outcomes):
    """Replace the ngspice run by a list of logs, None for a good run."""
    calls = []

    def run(name, body, temp=None):
        calls.append(body)
        log = outcomes[len(calls) - 1]
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        (folder / f"{name}.log").write_text(log or "")
        if log is not None:
            raise bench.spice.SimulationError(log)
        return folder, ""

    monkeypatch.setattr(bench.spice, "run", run)
    return calls


def deck(step, solver):
    return f"{solver} {step}"


def test_good_run_uses_klu_at_the_largest_step(bench, monkeypatch, tmp_path):
    calls = scripted(bench, monkeypatch, tmp_path, [None])
    counter = {"retries": 0, "solver_changes": 0}
    bench.simulate("prbs", deck, counter)
    assert calls == ["klu 4p"]
    assert counter == {"retries": 0, "solver_changes": 0}


def test_failed_operating_point_reruns_under_sparse_at_the_same_step(bench, monkeypatch, tmp_path):
    calls = scripted(bench, monkeypatch, tmp_path, [OP_FAILURE, None])
    counter = {"retries": 0, "solver_changes": 0}
    bench.simulate("prbs", deck, counter)
    assert calls == ["klu 4p", "sparse 4p"]
    assert counter == {"retries": 0, "solver_changes": 1}


def test_stall_keeps_the_solver_and_takes_a_finer_step(bench, monkeypatch, tmp_path):
    calls = scripted(bench, monkeypatch, tmp_path, [STALL, OP_FAILURE, None])
    counter = {"retries": 0, "solver_changes": 0}
    bench.simulate("probe", deck, counter)
    assert calls == ["klu 4p", "klu 3p", "sparse 3p"]
    assert counter == {"retries": 1, "solver_changes": 1}


def test_stall_at_every_step_fails(bench, monkeypatch, tmp_path):
    scripted(bench, monkeypatch, tmp_path, [STALL] * 3)
    with pytest.raises(bench.spice.SimulationError):
        bench.simulate("prbs", deck, {"retries": 0, "solver_changes": 0})


def test_sparse_failure_is_not_retried_as_a_solver_change(bench, monkeypatch, tmp_path):
    scripted(bench, monkeypatch, tmp_path, [OP_FAILURE] * 4)
    with pytest.raises(bench.spice.SimulationError):
        bench.simulate("prbs", deck, {"retries": 0, "solver_changes": 0})


def test_deck_names_its_solver(bench):
    bits = [1, 0] * 4
    klu = bench.deck(bits, 50e-12, 1e-9, 27.0, "4p", "klu").splitlines()
    sparse = bench.deck(bits, 50e-12, 1e-9, 27.0, "4p", "sparse").splitlines()
    assert ".options klu" in klu
    assert not any("klu" in line for line in sparse)
    assert [line for line in klu if line != ".options klu"] == [line for line in sparse if "sparse" not in line]
