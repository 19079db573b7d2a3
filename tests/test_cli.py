import os
import re
import shutil
import subprocess
import sys

import pytest

from novtap import cellbench, cli
from novtap.design import ROOT
from novtap.netlist import cells

CASES = ROOT / "tests" / "cases"
DECK = "* cell bench\nVCN1 VCN1 0 0.75\nVCN2 VCN2 0 0.85\nVCN3 VCN3 0 1.0\nVCN4 VCN4 0 1.2\nVCN5 VCN5 0 {vdd}\n"


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A signoff run folder, with the environment signoff gives a post command."""
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "cell.sp").write_text(DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    return folder


def post(bench, folder, case, capsys):
    if case:
        shutil.copy(CASES / case, folder / "run.log")
    status = cli.main(["post", bench, "--deck", str(folder.parent / "cell.sp")])
    out, err = capsys.readouterr()
    return status, out, err


def failure(bench, folder, case, capsys):
    status, out, err = post(bench, folder, case, capsys)
    assert (status, out) == (2, "")
    assert err.startswith("novtap: ") and err.count("\n") == 1
    return err


# post

def test_post_cell(run, capsys):
    assert post("cell", run, "cell_run.txt", capsys) == (0, (
        "td_fast_ps = 137.4\n"
        "td_slow_ps = 732.4\n"
        "m3_margin_ps = -8.5\n"
        "spg_margin_ps = 155\n"
        "bad_chains = 1\n"
        "lowest_carried_v = 0.85\n"
        "carry_margin_v = 0.341995\n"
        "charge_fc = 158.84\n"
        "lock_width_ps = 651.241\n"
        "lock_width_stages = 4.16794\n"
        "width_floor_ps = 146.47\n"
    ), "")


def test_post_hold(run, capsys):
    assert post("hold", run, "hold_run.txt", capsys) == (0, (
        "outb_idle_pct = 99.9989\n"
        "outb_final_pct = 98.974\n"
        "unfired_cases = 2\n"
    ), "")


def test_post_without_run_folder(run, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert "SIGNOFF_DIR is not set" in failure("hold", run, None, capsys)


def test_post_without_log(run, capsys):
    assert "cannot read the run's output" in failure("cell", run, None, capsys)


@pytest.mark.parametrize("value", [None, "1.6x", "0"])
def test_post_cell_without_supply(run, monkeypatch, capsys, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD")
    else:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    assert "SIGNOFF_VDD" in failure("cell", run, "cell_run.txt", capsys)


def test_post_cell_garbled_log(run, capsys):
    (run / "run.log").write_text((CASES / "cell_run.txt").read_text().replace("td_ps_3 = 2.39", "td_ps_3 = x2.39"))
    assert "is not 'td_ps_3 = number'" in failure("cell", run, None, capsys)


def test_post_cell_supply_chain_without_pulse(run, capsys):
    text = (CASES / "cell_run.txt").read_text().replace("pulses_5 = 1.0000000000e+00", "pulses_5 = 0.0000000000e+00")
    (run / "run.log").write_text(text)
    assert "chain at the supply carried no pulse" in failure("cell", run, None, capsys)


def test_post_hold_every_case_fired(run, capsys):
    text = (CASES / "hold_run.txt").read_text()
    for k in (1, 2):
        start = text.index(f"out_peak_pct_{k} = ")
        end = text.index("\n", start)
        text = text[:start] + f"out_peak_pct_{k} = 5.0010000000e+01" + text[end:]
    (run / "run.log").write_text(text)
    assert cli.main(["post", "hold"]) == 0
    assert "unfired_cases = 0\n" in capsys.readouterr().out


def test_post_module_entry(run, tmp_path):
    (run / "run.log").write_text((CASES / "hold_run.txt").read_text() + "unrelated = 1\nvcn_4 = 0.95\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "novtap", "post", "hold"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr == "novtap: " + str(run / "run.log") + ": stop_ps_4 missing\n"


# cell report

REFERENCE_DECK = ".options reltol=1e-4\n.control\ntran 2p {stop} 0 2p\n.endc\n"
NETLIST = (".subckt spg A Y VDD VSS\nX0 Y A VSS VSS n w=1 l=1\n.ends spg\n"
           ".subckt pwscdc A Y VDD VSS\nX0 Y A VSS VSS n w=1 l=1\nX1 Y A VDD VDD p w=1 l=1\n.ends pwscdc\n")


def write_run(folder, name, text, cpu="50.0 2.0\n"):
    (folder / f"{name}.txt").write_text(text)
    (folder / f"{name}.time").write_text("0 100.0 160.0\n")
    (folder / f"{name}.cpu").write_text(cpu)


def at_the_floor(text):
    """The case log with a chain at the deck's floor point first, which carries nothing."""
    shifted = re.sub(r"^(\w+?)_(\d+)(\s*=)", lambda m: f"{m[1]}_{int(m[2]) + 1}{m[3]}", text, flags=re.M)
    dead = ("spg_width_ps_1 = 6.0000000000e+03\npulses_1 = 0.0000000000e+00\nspg_stuck_1 = 1.0000000000e+00\n"
            "out_stuck_1 = 0.0000000000e+00\nbusy_1 = 1.0000000000e+00\nlost_1 = 1.0000000000e+00\n")
    return dead + shifted


@pytest.fixture
def cell_runs(tmp_path):
    """Every run of make cell-runs, the reference runs a little off the others."""
    folder = tmp_path / "cell"
    folder.mkdir()
    cell = at_the_floor((CASES / "cell_run.txt").read_text())
    hold = (CASES / "hold_run.txt").read_text()
    for corner in cellbench.CORNERS:
        write_run(folder, corner, cell)
    (folder / "tt.cells.spice").write_text(NETLIST)
    write_run(folder, "ref_cell_tt", cell.replace("td_ps_4 = 2.3900000000e+02", "td_ps_4 = 2.3850000000e+02"), "400.0 4.0\n")
    write_run(folder, "hold_tt", hold, "30.0 1.0\n")
    write_run(folder, "ref_hold_tt", hold.replace("outb_final_pct_2 = 9.9366974814e+01", "outb_final_pct_2 = 9.9376974814e+01"),
              "120.0 4.0\n")
    for name, bench, stop in (("ref_cell_tt", "cell", "16n"), ("ref_hold_tt", "hold", "20.2n")):
        (folder / name / "benches").mkdir(parents=True)
        (folder / name / "benches" / f"{bench}.sp").write_text(REFERENCE_DECK.format(stop=stop))

    # before and after: the cell as it was, signoff's figures and the runs at 1.8 V
    shutil.copy(ROOT / "runs" / "cell_sky130_before.toml", tmp_path / "before.toml")
    (tmp_path / "report.json").write_text('{"figures": {"pwscdc.wiring_fF": 36.0, "pwscdc.area_um2": 120.0}}')
    for corner in cellbench.CORNERS:
        log = tmp_path / "charge" / f"{corner}_vdd_1.8" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(cell)
    return folder


def report_options(cell_runs):
    base = cell_runs.parent
    return ["--before", str(base / "before.toml"), "--signoff", str(base / "report.json"), "--charge", str(base / "charge")]


def test_cell_report(cell_runs, capsys):
    out = cell_runs / "report.md"
    assert cli.main(["cell-report", "sky130", str(cell_runs), "--out", str(out), *report_options(cell_runs)]) == 0
    assert f"wrote {out}\n" in capsys.readouterr().out
    text = out.read_text()
    assert f"`{cellbench.read_setting(ROOT / 'benches' / 'cell.sp').tran}`" in text
    assert f"`{cellbench.read_setting(ROOT / 'benches' / 'hold.sp').tran}`" in text
    assert "`tran 2p 20.2n 0 2p` with `.options reltol=1e-4`" in text
    # 52 s of CPU for 6 chains of 1 + 4 * 2 transistors over the deck's 16 ns
    assert "| tt | 60 | 52 | 60.19 |" in text
    assert "at 6 VCN points" in text and "floor of 0.16 V" in text
    assert "| 1.000 | stage delay | 238.5 | 239.0 | +0.5 | +0.21 |" in text
    assert "| 2 | 0.85 | 40 | 99.377 | 99.367 | -0.010 |" in text
    assert "| cell | 52 | 404 | 7.8 |" in text
    assert "| hold | 31 | 124 | 4.0 |" in text
    assert "| wiring of pwscdc, signoff pex (fF) | 41.2 | 36.0 | -12.7 |" in text
    assert "| area of pwscdc, signoff lvs (um2) | 151.5 | 120.0 | -20.8 |" in text


def test_cell_report_without_signoff_figures(cell_runs, capsys):
    (cell_runs.parent / "report.json").unlink()
    out = cell_runs / "report.md"
    assert cli.main(["cell-report", "sky130", str(cell_runs), "--out", str(out), *report_options(cell_runs)]) == 2
    assert "run signoff first" in capsys.readouterr().err
    assert not out.exists()


def test_cell_report_without_reference_run(cell_runs, capsys):
    (cell_runs / "ref_hold_tt.cpu").unlink()
    assert cli.main(["cell-report", "sky130", str(cell_runs), "--out", str(cell_runs / "report.md"),
                     *report_options(cell_runs)]) == 2
    assert "cannot read the CPU time" in capsys.readouterr().err
    assert not (cell_runs / "report.md").exists()


def test_cell_report_before_figures_in_utf16(cell_runs, capsys):
    before = cell_runs.parent / "before.toml"
    before.write_bytes(b"\xff\xfe" + before.read_text().encode("utf-16-le"))
    assert cli.main(["cell-report", "sky130", str(cell_runs), "--out", str(cell_runs / "report.md"),
                     *report_options(cell_runs)]) == 2
    assert capsys.readouterr().err == f"novtap: before figures {before} is not UTF-8 text (invalid start byte at byte 0)\n"
    assert not (cell_runs / "report.md").exists()


# views

def test_views_design_option(tmp_path, monkeypatch, capsys):
    built = []
    monkeypatch.setattr("novtap.layout.build", lambda kit, build, path=None: built.append((kit, build, path)))
    design = tmp_path / "trial.toml"
    shutil.copy(ROOT / "design" / "sky130.toml", design)
    assert cli.main(["views", "sky130", "--build", str(tmp_path), "--design", str(design)]) == 0
    assert built == [("sky130", str(tmp_path), str(design))]
    header = (tmp_path / "spice" / "pwscdc.spice").read_text().splitlines()[0]
    assert header == f"* pwscdc: written by novtap views from {design}"
    assert capsys.readouterr().out.count("wrote ") == len(cells.CELLS) + len(cells.BLOCKS)


def test_views_unknown_kit(tmp_path, capsys):
    assert cli.main(["views", "nokit", "--build", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_views_design_file_in_utf16(tmp_path, capsys):
    design = tmp_path / "trial.toml"
    design.write_bytes(b"\xff\xfe" + (ROOT / "design" / "sky130.toml").read_text().encode("utf-16-le"))
    assert cli.main(["views", "sky130", "--build", str(tmp_path), "--design", str(design)]) == 2
    assert capsys.readouterr().err == f"novtap: design file {design} is not UTF-8 text (invalid start byte at byte 0)\n"
    assert not (tmp_path / "spice").exists()


# model comparison

def test_compare_failures_exit_with_the_fault_words(monkeypatch, capsys):
    from novtap import compare
    monkeypatch.setattr(compare, "run", lambda kit, runs, pending: ["listed novtap:model_miss:tt:stage_delay:0.750 no longer misses"])
    assert cli.main(["compare", "sky130", "--runs", "anywhere"]) == 2
    err = capsys.readouterr().err
    assert "no longer misses" in err
    assert "novtap: model comparison failed: 1 points" in err


def test_compare_passes_when_nothing_fails(monkeypatch, capsys):
    from novtap import compare
    monkeypatch.setattr(compare, "run", lambda kit, runs, pending: [])
    assert cli.main(["compare", "sky130"]) == 0


def test_compare_of_an_unknown_kit_fails(capsys):
    assert cli.main(["compare", "nokit", "--runs", "anywhere"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_compare_with_limits_file_in_utf16_fails(tmp_path, capsys):
    limits = tmp_path / "signoff" / "vernier_sky130.limits.toml"
    limits.parent.mkdir()
    limits.write_bytes(b"\xff\xfe" + (ROOT / "signoff" / "vernier_sky130.limits.toml").read_text().encode("utf-16-le"))
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "sky130.toml", tmp_path / "design")
    assert cli.main(["--project", str(tmp_path), "compare", "sky130", "--runs", "anywhere"]) == 2
    err = capsys.readouterr().err
    assert err == f"novtap: limits file {limits} is not UTF-8 text (invalid start byte at byte 0)\n"


# charge per stage event at the nominal supply, from the runs of row cell_charge

def charge_runs(folder):
    for corner in cellbench.CORNERS:
        (folder / f"{corner}_vdd_1.8").mkdir(parents=True)
        (folder / f"{corner}_vdd_1.8" / "run.log").write_text((CASES / "cell_tt.txt").read_text())
    return folder


def test_cell_charge_reads_the_runs_at_the_nominal_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cellbench, "vcn_points", lambda deck: [0.75, 0.85, 0.95, 1.05, None])
    assert cli.main(["cell-charge", "sky130", "--runs", str(charge_runs(tmp_path / "cell"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    # 150 - 0.546875 * 20 fC at lock in the case, and no verdict
    assert lines[1:] == [f"  {corner:8}   139.1 fC" for corner in cellbench.CORNERS]


def test_cell_charge_without_a_run_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cellbench, "vcn_points", lambda deck: [0.75, 0.85, 0.95, 1.05, None])
    folder = charge_runs(tmp_path / "cell")
    (folder / "ff_hot_vdd_1.8" / "run.log").unlink()
    assert cli.main(["cell-charge", "sky130", "--runs", str(folder)]) == 2
    assert "ff_hot" in capsys.readouterr().err
