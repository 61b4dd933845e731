"""Corners, output folder and plot of make sparams"""

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

from cistap import corners, sparams_plot

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sparams"
ALLOWED = "CORNER takes tt, ss, ff, ss_hot, ss_cold, ff_hot, ff_cold, and TEMP takes a number of degrees C from -40 to 85"


def test_ss_at_cold_takes_slow_supply_and_passives(say):
    say("CORNER=ss TEMP=-40")
    found = corners.setting("ss", "-40")
    assert (found.corner, found.process, found.vdd, found.temp) == ("ss_hot", "ss", 1.08, -40.0)
    assert (found.res, found.cap) == ("wcs", "wcs")
    assert found.folder == "ss_-40"


@pytest.mark.parametrize("typed, temp, corner, folder", [
    ("ss", "", "ss_hot", "ss_85"),
    ("ff", None, "ff_hot", "ff_85"),
    ("ff", "-40", "ff_hot", "ff_-40"),
    ("tt", "", "tt", "tt_27"),
    ("tt", "60", "tt", "tt_60"),
    ("ss_cold", "", "ss_cold", "ss_cold_-40"),
])
def test_corner_names(typed, temp, corner, folder, say):
    say(f"CORNER={typed} TEMP={temp} runs {corner} into {folder}")
    found = corners.setting(typed, temp)
    assert (found.corner, found.folder) == (corner, folder)


@pytest.mark.parametrize("typed, temp, reason", [
    ("ss", "90", "TEMP=90 is outside -40 to 85 C"),
    ("ss", "-41", "TEMP=-41 is outside -40 to 85 C"),
    ("ss", "cold", "TEMP=cold is not a number"),
    ("xx", "", "no corner 'xx'"),
    ("sf", "27", "no corner 'sf'"),
])
def test_bad_corner_is_refused_with_what_is_allowed(typed, temp, reason, capsys, say):
    say(f"CORNER={typed} TEMP={temp} is refused")
    with pytest.raises(corners.CornerError) as caught:
        corners.setting(typed, temp)
    assert reason in str(caught.value) and ALLOWED in str(caught.value)
    assert corners.main([typed, temp]) == 2
    assert ALLOWED in capsys.readouterr().err


def test_command_prints_corner_temperature_and_folder(capsys):
    assert corners.main(["ss", "-40"]) == 0
    assert capsys.readouterr().out.split() == ["ss_hot", "-40", "ss_-40"]


def test_make_ignores_temp_from_the_environment(say):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    environment = dict(os.environ, TEMP="90")
    say("TEMP=90 in the environment, CORNER=ss on the command line")
    dry = subprocess.run(["make", "-n", "sparams", "CORNER=ss"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, check=True).stdout
    assert "cistap.corners 'ss' ''" in dry and "TEMP=90 from the environment is ignored" in dry
    say("TEMP=-40 on the command line")
    dry = subprocess.run(["make", "-n", "sparams", "CORNER=ss", "TEMP=-40"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, check=True).stdout
    assert "cistap.corners 'ss' '-40'" in dry and "ignored" not in dry


def fake_run(root, corner, bench="sparams", cases=CASES):
    """A signoff sim output folder holding a case set, beside a mismatch sample to be skipped."""
    nominal = root / "spec" / bench / f"{corner}_temp_-40.0"
    sample = root / "spec" / bench / f"{corner}_temp_-40.0_sample_1"
    for folder in (nominal, sample):
        folder.mkdir(parents=True)
    for path in cases.glob("sp_*_s*.s2p"):
        shutil.copy(path, nominal / path.name)
    (sample / "sp_c4_s0.s2p").write_text("garbled\n")
    return root


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_plot_and_figures_land_in_the_corner_folder(tmp_path, capsys, say):
    say("known set copied from a run folder into build/sparams/ss_-40")
    out = tmp_path / "sparams" / "ss_-40"
    assert sparams_plot.main([str(out), "--from", str(fake_run(tmp_path / "run_ss", "ss_hot"))]) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["phase_error_deg"] == pytest.approx(5.0, abs=1e-3)
    assert found["rms_phase_error_reset_deg"] == pytest.approx(np.sqrt((2.0 ** 2 + 5.0 ** 2 + 3.5 ** 2) / 4), abs=1e-3)
    assert found["insertion_loss_db"] == pytest.approx(7.3, abs=1e-3)
    assert found["rms_gain_error_reset_db"] == pytest.approx(np.std([6.0, 6.3, 6.5, 6.1]), abs=1e-3)
    assert found["s11_db"] == pytest.approx(-11.0, abs=1e-3)
    assert found["s22_db"] == pytest.approx(-12.5, abs=1e-3)
    assert len(list(out.glob("sp_c*_s*.s2p"))) == 12

    # check the PNG itself, not only its name
    picture = image.imread(out / sparams_plot.PLOT_NAME)
    say(f"plot is {picture.shape[1]} x {picture.shape[0]} pixels")
    assert picture.shape[0] >= 600 and picture.shape[1] >= 800
    assert np.ptp(picture[..., :3]) > 0.5

    say("a later run at ff leaves ss_-40 in place")
    other = tmp_path / "sparams" / "ff_85"
    assert sparams_plot.main([str(other), "--from", str(fake_run(tmp_path / "run_ff", "ff_hot"))]) == 0
    assert len(list(out.glob("sp_c*_s*.s2p"))) == 12 and (out / sparams_plot.PLOT_NAME).is_file()


def test_missing_state_file_fails_with_its_name(tmp_path, capsys, say):
    run = fake_run(tmp_path / "run", "ss_hot")
    (run / "spec" / "sparams" / "ss_hot_temp_-40.0" / "sp_c4_s2.s2p").unlink()
    say("state 2 at code 4 is missing from the run")
    out = tmp_path / "sparams" / "ss_-40"
    assert sparams_plot.main([str(out), "--from", str(run)]) == 2
    assert "sp_c4_s2.s2p: file is missing" in capsys.readouterr().err
    assert not (out / sparams_plot.PLOT_NAME).exists()


def test_no_run_folder_fails(tmp_path, capsys):
    assert sparams_plot.main([str(tmp_path / "out"), "--from", str(tmp_path / "empty")]) == 2
    assert "0 nominal run folders" in capsys.readouterr().err


# three bits


def case_set():
    """The generator of the case sets, which holds their losses."""
    spec = importlib.util.spec_from_file_location("sparams_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dry_run(*arguments):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    return subprocess.run(["make", "-n", "sparams", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_make_sparams_at_three_bits_runs_sparams3(say):
    say("make sparams CORNER=ss TEMP=-40 BITS=3")
    dry = dry_run("CORNER=ss", "TEMP=-40", "BITS=3")
    assert dry.returncode == 0
    assert "signoff sim signoff/cistap3.toml sparams3 " in dry.stdout and "folder=build/sparams3/$3" in dry.stdout
    assert "cistap.sparams_plot $folder --from $folder/run --bits 3" in dry.stdout
    say("without BITS, and with BITS=2, the 2-bit bench into build/sparams")
    for arguments in (("CORNER=ss",), ("CORNER=ss", "BITS=2")):
        dry = dry_run(*arguments)
        assert dry.returncode == 0
        assert "signoff sim signoff/cistap.toml sparams " in dry.stdout and "folder=build/sparams/$3" in dry.stdout
        assert "--bits" not in dry.stdout


@pytest.mark.parametrize("bits", ["4", "1", "three"])
def test_make_sparams_refuses_other_bit_counts(bits, say):
    say(f"BITS={bits} is refused before anything is built")
    dry = dry_run("CORNER=ss", f"BITS={bits}")
    assert dry.returncode != 0
    assert f"BITS={bits} is refused; BITS takes 2 or 3" in dry.stderr and "signoff sim" not in dry.stdout


def test_three_bit_plot_lands_in_its_own_folder(tmp_path, capsys, say):
    say("3-bit case set copied from a sparams3 run into build/sparams3/ss_-40")
    two = tmp_path / "sparams" / "ss_-40"
    assert sparams_plot.main([str(two), "--from", str(fake_run(tmp_path / "run2", "ss_hot"))]) == 0
    capsys.readouterr()
    out = tmp_path / "sparams3" / "ss_-40"
    run = fake_run(tmp_path / "run3", "ss_hot", "sparams3", CASES / "three_bit")
    assert sparams_plot.main([str(out), "--from", str(run), "--bits", "3"]) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["phase_error_deg"] == pytest.approx(8.5, abs=1e-3)
    code4 = np.array([0.0, 2.0, -5.0, 3.5, 2.0, -1.5, 4.0, -6.0])
    assert found["rms_phase_error_reset_deg"] == pytest.approx(np.sqrt(np.mean(code4 ** 2)), abs=1e-3)
    assert found["insertion_loss_db"] == pytest.approx(13.6, abs=1e-3)
    assert found["insertion_loss_28ghz_db"] == pytest.approx(13.6, abs=1e-3)
    assert found["s11_db"] == pytest.approx(-11.5, abs=1e-3)
    assert found["s22_db"] == pytest.approx(-10.5, abs=1e-3)

    # check the worst gain error against every choice of one set per state
    losses = np.array(list(case_set().LOSS3_DB.values())).T
    choices = np.array(np.meshgrid(*[range(5)] * 8, indexing="ij")).reshape(8, -1)
    worst = np.max(np.std(losses[np.arange(8)[:, None], choices], axis=0))
    say(f"worst RMS gain error over 5^8 choices: {worst:.4f} dB")
    assert found["rms_gain_error_db"] == pytest.approx(worst, abs=1e-3)
    assert len(list(out.glob("sp_*_s*.s2p"))) == 40

    picture = image.imread(out / sparams_plot.PLOT_NAME)
    assert picture.shape[0] >= 600 and picture.shape[1] >= 800 and np.ptp(picture[..., :3]) > 0.5

    say("the 2-bit folder keeps its own twelve files and plot")
    assert len(list(two.glob("sp_*_s*.s2p"))) == 12 and (two / sparams_plot.PLOT_NAME).is_file()


def test_three_bit_plot_needs_every_set(tmp_path, capsys, say):
    run = fake_run(tmp_path / "run", "ss_hot", "sparams3", CASES / "three_bit")
    (run / "spec" / "sparams3" / "ss_hot_temp_-40.0" / "sp_m7_0_s6.s2p").unlink()
    say("state 6 of the mixed set m7_0 is missing")
    out = tmp_path / "sparams3" / "ss_-40"
    assert sparams_plot.main([str(out), "--from", str(run), "--bits", "3"]) == 2
    assert "sp_m7_0_s6.s2p: file is missing" in capsys.readouterr().err
    assert not (out / sparams_plot.PLOT_NAME).exists()
