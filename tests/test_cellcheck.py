import pytest

from novtap import cellbench, cli
from novtap.cellbench import CORNERS, BenchError
from novtap.design import ROOT

CASES = ROOT / "tests" / "cases"
ROWS = dict(cellbench.OWN_ROWS)

# the judge on two rows at once, the second as the fast end of the range stood while it missed
TWO_ROWS = {"cell_range_fast": ("td_fast_ps", 132.8125), "cell_pulses": ("bad_chains", 0)}


@pytest.fixture(autouse=True)
def two_rows(monkeypatch):
    monkeypatch.setattr(cellbench, "OWN_ROWS", TWO_ROWS)
GOOD = {"td_fast_ps": 92.91, "bad_chains": 0}
REASON = "cell bench: misses at a slow corner"


def write_runs(folder, **changes):
    """post.log of every corner from the case, with figures changed by corner."""
    text = (CASES / "cell_post.txt").read_text()
    for corner in CORNERS:
        (folder / corner).mkdir(parents=True)
        log = text
        for figure, value in changes.get(corner, {}).items():
            log = log.replace(f"{figure} = {GOOD[figure]:g}", f"{figure} = {value}")
        (folder / corner / "post.log").write_text(log)
    return folder


def runs(**changes):
    """Figures by corner as read_post gives them."""
    result = {}
    for corner in CORNERS:
        figures = dict(GOOD, td_slow_ps=498.75, m3_margin_ps=58.8, spg_margin_ps=154.367)
        figures.update(changes.get(corner, {}))
        result[corner] = figures
    return result


def verdicts(figures):
    return {row: (worst, misses) for row, _, _, _, worst, misses in cellbench.judge_rows(figures)}


def check(tmp_path, capsys, pending, **changes):
    folder = write_runs(tmp_path / "cell", **changes)
    listing = tmp_path / "pending"
    listing.write_text(pending)
    status = cli.main(["cell-check", "sky130", "--runs", str(folder), "--pending", str(listing)])
    out, err = capsys.readouterr()
    return status, out, err


def failure(tmp_path, capsys, pending="", **changes):
    status, _, err = check(tmp_path, capsys, pending, **changes)
    assert status == 2
    assert err.startswith("novtap: ") and err.count("\n") == 1
    return err


# reading post.log

def test_read_post_case(tmp_path):
    write_runs(tmp_path)
    assert cellbench.read_post(tmp_path, "ss_hot") == {
        "td_fast_ps": 92.91,
        "td_slow_ps": 498.75,
        "m3_margin_ps": 58.8,
        "spg_margin_ps": 154.367,
        "bad_chains": 0,
    }


def test_other_names_are_ignored(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "tt" / "post.log"
    log.write_text("vcn_3 = 0.95\nnote = see below\n" + log.read_text())
    assert cellbench.read_post(tmp_path, "tt")["td_fast_ps"] == 92.91


def test_missing_corner_folder_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "ff_hot" / "post.log").unlink()
    (tmp_path / "ff_hot").rmdir()
    with pytest.raises(BenchError, match="no ff_hot run"):
        cellbench.read_post(tmp_path, "ff_hot")


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "tt" / "post.log").unlink()
    with pytest.raises(BenchError, match="cannot read .*post.log"):
        cellbench.read_post(tmp_path, "tt")


@pytest.mark.parametrize("figure", cellbench.POST_FIGURES)
def test_missing_figure_fails(tmp_path, figure):
    write_runs(tmp_path)
    log = tmp_path / "tt" / "post.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith(figure)))
    with pytest.raises(BenchError, match=f"{figure} missing"):
        cellbench.read_post(tmp_path, "tt")


@pytest.mark.parametrize("value", ["93.6x", "nan", "", "0 1"])
def test_garbled_number_fails(tmp_path, value):
    write_runs(tmp_path, ss_cold={"td_fast_ps": value})
    with pytest.raises(BenchError, match="is not 'td_fast_ps = number'"):
        cellbench.read_post(tmp_path, "ss_cold")


def test_figure_printed_twice_fails(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "tt" / "post.log"
    log.write_text(log.read_text() + "bad_chains = 0\n")
    with pytest.raises(BenchError, match="bad_chains is printed twice"):
        cellbench.read_post(tmp_path, "tt")


# rows

def test_rows_held_here_today():
    assert ROWS == {"cell_pulses": ("bad_chains", 0)}


def test_range_just_past_and_inside():
    assert verdicts(runs(ss_hot={"td_fast_ps": 132.8126}))["cell_range_fast"] == ("ss_hot", ["ss_hot"])
    assert verdicts(runs(ss_hot={"td_fast_ps": 132.8125}))["cell_range_fast"] == ("ss_hot", [])


def test_pulses_just_past_and_inside():
    assert verdicts(runs(ss_cold={"bad_chains": 1}))["cell_pulses"] == ("ss_cold", ["ss_cold"])
    assert verdicts(runs())["cell_pulses"][1] == []


@pytest.mark.parametrize("slower", ["ss_cold", "ss_hot"])
def test_worst_corner(slower):
    faster = "ss_hot" if slower == "ss_cold" else "ss_cold"
    figures = runs(**{slower: {"td_fast_ps": 141.4}, faster: {"td_fast_ps": 137.5}})
    assert verdicts(figures)["cell_range_fast"] == (slower, ["ss_cold", "ss_hot"])


# command

def test_unlisted_miss_fails(tmp_path, capsys):
    err = failure(tmp_path, capsys, ss_hot={"td_fast_ps": 141.4})
    assert "cell_range_fast misses at ss_hot" in err
    assert "no novtap:miss:cell_range_fast row" in err


def test_listed_miss_that_is_met_fails(tmp_path, capsys):
    err = failure(tmp_path, capsys, f"novtap:miss:cell_pulses  {REASON}\n")
    assert "cell_pulses is met at every corner: drop novtap:miss:cell_pulses" in err


def test_listed_misses_pass(tmp_path, capsys):
    pending = (
        "# open items\n"
        f"novtap:miss:cell_range_fast  {REASON}\n"
        f"novtap:miss:cell_pulses\t{REASON}\n"
        "novtap:miss:cell_width  cell bench: not judged here\n"
    )
    status, out, err = check(tmp_path, capsys, pending, ss_cold={"bad_chains": 1, "td_fast_ps": 137.485},
                             ss_hot={"td_fast_ps": 141.41})
    assert (status, err) == (0, "")
    lines = out.splitlines()
    assert lines[0].split() == ["row", "figure", "limit", *CORNERS, "worst", "result"]
    assert lines[1].split() == ["cell_range_fast", "td_fast_ps", "<=", "132.8125",
                                "92.91", "137.485", "141.41", "92.91", "92.91", "ss_hot", "miss"]
    assert lines[2].split()[-2:] == ["ss_cold", "miss"]
    assert lines[3:] == ["listed miss: cell_range_fast at ss_cold, ss_hot", "listed miss: cell_pulses at ss_cold"]


def test_all_met_without_listing_passes(tmp_path, capsys):
    status, out, err = check(tmp_path, capsys, "novtap:miss:cell_width  cell bench: not judged here\n")
    assert (status, err) == (0, "")
    assert out.splitlines()[-1] == "no listed misses"


def test_listed_row_without_reason_fails(tmp_path, capsys):
    err = failure(tmp_path, capsys, "novtap:miss:cell_pulses  one bad\n", ss_cold={"bad_chains": 1})
    assert "needs its reason" in err


def test_unreadable_pending_fails(tmp_path, capsys):
    folder = write_runs(tmp_path / "cell")
    assert cli.main(["cell-check", "sky130", "--runs", str(folder), "--pending", str(tmp_path / "absent")]) == 2
    assert "cannot read the open items" in capsys.readouterr().err


def test_missing_run_fails_before_the_table(tmp_path, capsys):
    folder = write_runs(tmp_path / "cell")
    (folder / "ff_cold" / "post.log").write_text("td_fast_ps = 65.64\n")
    assert cli.main(["cell-check", "sky130", "--runs", str(folder), "--pending", str(tmp_path / "absent")]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err == f"novtap: {folder / 'ff_cold' / 'post.log'}: td_slow_ps missing\n"


def test_default_places(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path / "build" / "signoff" / "vernier_sky130" / "spec" / "cell")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    assert cli.main(["--project", str(tmp_path), "cell-check", "sky130"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "no listed misses"


# charge per stage event at the nominal supply

def corner_with_charge(charge, name="tt"):
    # lock between the 0.85 and 0.95 V chains of the case, both at this charge
    corner = cellbench.parse_corner(name, (CASES / "cell_tt.txt").read_text(), [0.75, 0.85, 0.95, 1.05, None], 1.8)
    for point in corner.points:
        point.charge = charge
    return corner


@pytest.mark.parametrize("charge, misses", [(105.01, ["tt"]), (105.0, [])])
def test_charge_just_past_and_inside(charge, misses):
    assert cellbench.judge_charge({"tt": corner_with_charge(charge)})[2] == misses


@pytest.mark.parametrize("order", [1, -1])
def test_charge_worst_corner(order):
    corners = dict(list({"tt": corner_with_charge(100.0), "ff_hot": corner_with_charge(110.0, "ff_hot")}.items())[::order])
    values, worst, misses = cellbench.judge_charge(corners)
    assert (worst, misses) == ("ff_hot", ["ff_hot"])


def charge_runs(tmp_path):
    for corner in CORNERS:
        (tmp_path / corner).mkdir(parents=True)
        (tmp_path / corner / "run.log").write_text((CASES / "cell_tt.txt").read_text())
    return tmp_path


def test_charge_miss_must_be_listed(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cellbench, "vcn_points", lambda deck: [0.75, 0.85, 0.95, 1.05, None])
    pending = tmp_path / "pending"
    pending.write_text("novtap:miss:cell_pulses  at ss_cold the chain carries no pulse\n")
    runs = charge_runs(tmp_path / "runs")
    assert cli.main(["cell-charge", "sky130", "--runs", str(runs), "--pending", str(pending)]) == 2
    assert "cell_charge misses at tt" in capsys.readouterr().err

    # 150 - 0.546875 * 20 fC at lock in the case
    pending.write_text("novtap:miss:cell_charge  charge per stage event above 105 fC\n")
    assert cli.main(["cell-charge", "sky130", "--runs", str(runs), "--pending", str(pending)]) == 0
    assert "139.1 fC  miss" in capsys.readouterr().out


def test_charge_listed_but_met_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cellbench, "vcn_points", lambda deck: [0.75, 0.85, 0.95, 1.05, None])
    monkeypatch.setattr(cellbench, "CHARGE_LIMIT_FC", 200.0)
    pending = tmp_path / "pending"
    pending.write_text("novtap:miss:cell_charge  charge per stage event above 105 fC\n")
    assert cli.main(["cell-charge", "sky130", "--runs", str(charge_runs(tmp_path / "runs")), "--pending", str(pending)]) == 2
    assert "drop novtap:miss:cell_charge" in capsys.readouterr().err
