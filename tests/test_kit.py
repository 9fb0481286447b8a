import pytest

from drusk import kit

# Lines as ngspice 45 prints them in batch mode
FAILED_MEAS_CONTROL = " meas tran never2 when v(b)=3 rise=1 failed!"
FAILED_MEAS_NETLIST = " .meas tran never when v(b)=2 rise=1 failed!"
MEAS_ERROR = "Error: measure  never  when(WHEN) : out of interval"
CLEAN = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Warning: source stepping failed
Note: Transient op finished successfully
gain_read = 2.477436e+01
"""

DIVIDER = """* divider
V1 a 0 1
R1 a b 3k
R2 b 0 1k
.control
op
let quarter = v(b)
print quarter
{extra}
.endc
.end
"""


def test_failures_flags_errors_measures_and_aborts():
    log = "\n".join([CLEAN, FAILED_MEAS_CONTROL, MEAS_ERROR, FAILED_MEAS_NETLIST,
                     "tran simulation(s) aborted"])
    assert kit.failures(log) == [FAILED_MEAS_CONTROL.strip(), MEAS_ERROR,
                                 FAILED_MEAS_NETLIST.strip(), "tran simulation(s) aborted"]


def test_failures_pass_warnings_of_a_good_run():
    assert kit.failures(CLEAN) == []


def test_values_reads_print_and_meas_lines():
    log = CLEAN + "\n".join([
        "t_ckb               =  1.068939e-08",
        "rise = 1.2e-09 targ= 3.1e-09 trig= 1.9e-09",
        "offset = -.5",
        "gain_read = 30",
    ])
    found = kit.values(log)
    assert found["t_ckb"] == pytest.approx(1.068939e-08, rel=1e-9)
    assert found["rise"] == pytest.approx(1.2e-09, rel=1e-9)
    assert found["offset"] == -0.5
    # a later line wins over an earlier one
    assert found["gain_read"] == 30.0


def test_values_skip_garbled_lines():
    found = kit.values("gain = 1.5abc\nvector = not available\nphase = 1.2.3\n")
    assert found == {}


def test_run_returns_log(tmp_path):
    log = kit.run(DIVIDER.format(extra=""), tmp_path, "divider")
    assert kit.values(log)["quarter"] == pytest.approx(0.25, rel=1e-6)
    assert (tmp_path / "divider.log").read_text() == log


def test_run_raises_on_failed_measure(tmp_path):
    deck = DIVIDER.format(extra="tran 1n 10n\nmeas tran never when v(b)=2 rise=1")
    with pytest.raises(RuntimeError, match=r"never .*failed"):
        kit.run(deck, tmp_path, "measure")


def test_run_raises_on_simulator_error(tmp_path):
    deck = DIVIDER.format(extra="").replace("R2 b 0 1k", "X2 b 0 no_such_cell")
    with pytest.raises(RuntimeError, match="unknown subckt"):
        kit.run(deck, tmp_path, "error")


def sample_folder(root, bench, name, text):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_sample_figures_in_sample_order(tmp_path):
    sample_folder(tmp_path, "model", "tt_sample_10", "x = 3\nmodel_threshold_e = 0.61\n")
    sample_folder(tmp_path, "model", "tt_sample_2", "model_threshold_e = 0.42\n")
    sample_folder(tmp_path, "model", "ss_sample_1", "model_threshold_e = 0.9\n")
    sample_folder(tmp_path, "model", "tt", "model_threshold_e = 0.5\n")
    found = kit.sample_figures(tmp_path, "model", "tt", "model_threshold_e")
    assert found == {2: 0.42, 10: 0.61}


def test_sample_figures_refuse_a_missing_figure_or_run(tmp_path):
    sample_folder(tmp_path, "model", "tt_sample_1", "model_threshold_e = 0.42\n")
    sample_folder(tmp_path, "model", "tt_sample_2", "model: exited with 1\n")
    with pytest.raises(RuntimeError):
        kit.sample_figures(tmp_path, "model", "tt", "model_threshold_e")
    with pytest.raises(RuntimeError):
        kit.sample_figures(tmp_path, "model", "ff", "model_threshold_e")


def test_spectrum_reads_two_columns_and_refuses_a_short_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f" {1e3 * 2 ** i:.8e}  {1e-6 / (i + 1):.8e} \n" for i in range(12)))
    freq, value = kit.spectrum(path)
    assert freq[1] == pytest.approx(2e3) and value[1] == pytest.approx(0.5e-6)
    path.write_text(" 1.0e3 1.0e-6\n")
    with pytest.raises(RuntimeError):
        kit.spectrum(path)


def test_finer_halves_the_maximum_step():
    deck = "* title\n.control\ntran 1n 14u 0 4n\nmeas tran x find v(a) at=1u\n  tran 1n 2u 0 2n\n.endc\n"
    text = kit.finer(deck)
    assert "tran 1n 14u 0 2e-09\n" in text
    assert "tran 1n 2u 0 1e-09\n" in text
    assert "meas tran x find v(a) at=1u" in text


def test_finer_needs_a_maximum_step():
    with pytest.raises(RuntimeError):
        kit.finer("* title\ntran 1n 14u\n")
