# ------------------------------------------------------------------------
# test_spice.py: ngspice runner, corner headers and printed figures
# ------------------------------------------------------------------------

import pytest

from model import spice


def test_values_take_the_last_figure_under_a_name():
    text = "gain = 2.5\n  gain = 3.25 \nv(out) = 4\nstack = 0\nrange_ps = -1.5e+02 at=1e-9\n"
    assert spice.values(text) == {"gain": 3.25, "range_ps": -150.0}


def test_failed_measures_and_errors_are_found(tmp_path):
    text = open("tests/cases/spice_failed_measure.log").read()
    assert spice.failed_measures(text) == ["trise", "tfall"]
    assert spice.errors("Error: unknown subckt foo\nall fine\n") == ["Error: unknown subckt foo"]
    assert spice.errors("Timestep too small; time = 1e-9\n")


def test_header_follows_the_corner_table():
    slow = spice.header("slow")
    assert "cornerMOSlv.lib mos_ss" in slow
    assert "cornerRES.lib res_wcs" in slow
    assert ".temp 105" in slow and ".param vdd=1.14" in slow and ".param vddq=0.57" in slow
    fast = spice.header("fast")
    assert "mos_ff" in fast and "res_bcs" in fast and ".temp -20" in fast
    assert "mos_tt" in spice.header("tt") and "res_typ" in spice.header("tt")


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner 'nokit'"):
        spice.header("nokit")


def test_instances_skip_comments_and_join_continuations():
    text = "x1 a b c sg13_lv_nmos w=1u $ 20 uA\n* xcomment a b foo\nx2 a\n+ b slicer ; note\n"
    assert spice.instances(text) == ["sg13_lv_nmos", "slicer"]


def test_cell_files_reach_every_block_of_the_lane():
    names = [path.stem for path in spice.cell_files(open("circuits/lane.sp").read())]
    assert {"bias", "deskew", "slicer", "demux", "dqs_tree", "divider"} <= set(names)
    with pytest.raises(spice.SpiceError, match="nothere"):
        spice.cell_files("x1 a b nothere\n")


def test_run_prints_figures_and_fails_on_a_failed_measure(tmp_path):
    deck = ("divider\nv1 in 0 1\nr1 in out 1k\nr2 out 0 3k\n.op\n.control\nrun\n"
            "let ratio = v(out)/v(in)\necho ratio = $&ratio\n.endc\n.end\n")
    log = spice.run(deck, tmp_path / "good")
    assert spice.values(log)["ratio"] == pytest.approx(0.75, rel=1e-6)
    broken = ("divider\nv1 in 0 pulse(0 1 1n 1n 1n 5n 20n)\nr1 in out 1k\nr2 out 0 3k\n"
              ".tran 0.1n 10n\n.meas tran trise trig v(out) val=0.9 rise=1 targ v(out) val=0.95 rise=1\n.end\n")
    with pytest.raises(spice.SpiceError, match="trise"):
        spice.run(broken, tmp_path / "broken")


def test_a_stand_in_is_taken_only_when_asked_for():
    with pytest.raises(spice.SpiceError, match="bhv_latch"):
        spice.cell_files("x1 d en rst q vdd bhv_latch\n")
    plain = spice.cell_files("x1 a b vdd vss pad_dq\n")
    assert [path.parent.name for path in plain] == ["circuits"]
    standing = spice.cell_files("x1 a b vdd vss pad_dq\n", ["pad_dq"])
    assert [path.parent.name for path in standing] == ["behavioural"]


def test_crossed_corners_cross_supply_temperature_and_passives():
    cold = spice.header("slow_cold")
    assert "mos_ss" in cold and ".temp -20" in cold and ".param vdd=1.14" in cold
    hot = spice.header("fast_hot_low")
    assert "mos_ff" in hot and ".temp 105" in hot and ".param vdd=1.14" in hot
    assert "res_wcs" in spice.header("ff_wcs") and "mos_ff" in spice.header("ff_wcs")
    assert "cap_bcs" in spice.header("ss_bcs") and "mos_ss" in spice.header("ss_bcs")


def test_drift_corners_are_typical_at_the_ends_of_the_temperature_range():
    for name, temp in (("tt_cold", -20), ("tt_hot", 105)):
        text = spice.header(name)
        assert "mos_tt" in text and "res_typ" in text and f".temp {temp}\n" in text and ".param vdd=1.2\n" in text


def test_slow_and_fast_drift_corners_keep_their_corner_and_move_only_the_temperature():
    for moved, locked, temps in (("slow_cold", "slow", (-20, 105)), ("fast_hot", "fast", (105, -20))):
        a, b = spice.corner(moved), spice.corner(locked)
        assert (a["temp"], b["temp"]) == temps
        assert {key: value for key, value in a.items() if key not in ("name", "temp")} == \
               {key: value for key, value in b.items() if key not in ("name", "temp")}


# ------------------------------------------------------------------------
# Reference run control
# ------------------------------------------------------------------------

DECK = ("title\nr1 a 0 1k\n.options method=gear trtol=9 klu\n.control\nset num_threads=1\n"
        "tran 100p $&tstop 0 20p\nwrdata out.data v(a)\n.endc\n.end\n")


def test_reference_control_halves_the_largest_step_and_tightens_the_limits():
    deck = spice.reference_control(DECK)
    assert "tran 100p $&tstop 0 10p\n" in deck
    assert ".options method=gear klu\n" in deck
    assert deck.index(".options trtol=1 reltol=0.0001\n") < deck.index(".control")
    assert spice.largest_step(deck) == pytest.approx(10e-12)
    assert spice.largest_step(DECK.replace("20p", "2.5e-11")) == pytest.approx(25e-12)


def test_reference_control_refuses_a_deck_it_cannot_halve():
    with pytest.raises(spice.SpiceError, match="states no largest step"):
        spice.reference_control(DECK.replace(" 0 20p", ""))
    with pytest.raises(spice.SpiceError, match="exactly one tran line"):
        spice.reference_control(DECK.replace("wrdata", "tran 1p 2n 0 1p\nwrdata"))
    with pytest.raises(spice.SpiceError, match="not a time"):
        spice.reference_control(DECK.replace("0 20p", "0 twenty"))


def test_run_control_follows_the_environment(monkeypatch):
    monkeypatch.delenv("RUN_CONTROL", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert spice.run_control(DECK) == DECK
    monkeypatch.setenv("RUN_CONTROL", "reference")
    assert "0 10p" in spice.run_control(DECK)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    with pytest.raises(spice.SpiceError, match="under signoff"):
        spice.run_control(DECK)
    monkeypatch.delenv("SIGNOFF_CORNER")
    monkeypatch.setenv("RUN_CONTROL", "trtol=3,reltol=2e-4,step=40p")
    deck = spice.run_control(DECK)
    assert "tran 100p $&tstop 0 40p\n" in deck and ".options trtol=3 reltol=0.0002\n" in deck
    monkeypatch.setenv("RUN_CONTROL", "trtol=1,reltol=1e-3,step=10p,method=trap")
    deck = spice.run_control(DECK)
    assert ".options method=gear" not in deck and ".options trtol=1 reltol=0.001 method=trap\n" in deck
    for garbled in ("loose", "trtol=3,step=40p", "trtol=3,reltol=x,step=40p", "trtol=1,reltol=1e-3,step=10p,method=euler"):
        monkeypatch.setenv("RUN_CONTROL", garbled)
        with pytest.raises(spice.SpiceError, match="not own, reference or"):
            spice.run_control(DECK)


def test_every_timing_deck_states_its_largest_step():
    for name in ("block_strobe_path", "block_strobe_codes", "block_deskew_codes", "block_data_path",
                 "block_preamp", "block_slicer", "deskew", "data_memory"):
        assert spice.largest_step(open(f"benches/{name}.sp").read()) <= 20e-12


# ------------------------------------------------------------------------
# Shared runs
# ------------------------------------------------------------------------

RC_DECK = """* rc step
.include {include}
v1 in 0 pulse(0 1 0 10p 10p 1n 2n)
x1 in out rcx
.control
tran 1p 2n
meas tran vend find v(out) at=1n
wrdata rc.data v(out)
.endc
.end
"""


def rc_cell(folder, ohms):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rc.sp.inc").write_text(f".subckt rcx in out\nr1 in out {ohms}\nc1 out 0 1p\n.ends\n")
    return folder


def test_a_second_run_of_the_same_deck_is_copied_with_its_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_STORE", str(tmp_path / "store"))
    # The same cell text at two paths, each included by its absolute path.
    cells = [rc_cell(tmp_path / name, "1k") / "rc.sp.inc" for name in ("cells_a", "cells_b")]
    first = spice.execute(RC_DECK.format(include=cells[0]), tmp_path / "a", "rc")
    second = spice.execute(RC_DECK.format(include=cells[1]), tmp_path / "b", "rc")
    # 1 - exp(-1 ns / 1 ns) at the end of the first high phase
    assert spice.values(first[0])["vend"] == pytest.approx(0.632, abs=0.01)
    assert second == first
    assert not (tmp_path / "a" / "rc.shared").exists()
    assert "copied here, not run again" in (tmp_path / "b" / "rc.shared").read_text()
    assert (tmp_path / "b" / "rc.data").read_bytes() == (tmp_path / "a" / "rc.data").read_bytes()
    assert len([entry for entry in (tmp_path / "store").iterdir() if entry.is_dir()]) == 1


def test_a_changed_included_file_runs_again(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_STORE", str(tmp_path / "store"))
    first = spice.execute(RC_DECK.format(include="rc.sp.inc"), rc_cell(tmp_path / "a", "1k"), "rc")
    second = spice.execute(RC_DECK.format(include="rc.sp.inc"), rc_cell(tmp_path / "b", "2k"), "rc")
    assert not (tmp_path / "b" / "rc.shared").exists()
    # 1 - exp(-1 ns / 2 ns)
    assert spice.values(second[0])["vend"] == pytest.approx(0.393, abs=0.01)
    assert spice.values(first[0])["vend"] > spice.values(second[0])["vend"] + 0.2


def test_a_failed_run_is_never_stored(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_STORE", str(tmp_path / "store"))
    deck = RC_DECK.format(include="rc.sp.inc").replace("at=1n", "at=9n")
    for folder in ("a", "b"):
        with pytest.raises(spice.SpiceError, match="measure vend"):
            spice.execute(deck, rc_cell(tmp_path / folder, "1k"), "rc")
        assert not (tmp_path / folder / "rc.shared").exists()
    assert not [entry for entry in (tmp_path / "store").iterdir() if entry.is_dir()]


def test_two_benches_asking_at_once_run_the_deck_once(tmp_path, monkeypatch):
    import concurrent.futures
    monkeypatch.setenv("SPICE_STORE", str(tmp_path / "store"))
    folders = [rc_cell(tmp_path / name, "1k") for name in ("a", "b")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda folder: spice.execute(RC_DECK.format(include="rc.sp.inc"), folder, "rc"), folders))
    assert found[0] == found[1]
    assert sorted((folder / "rc.shared").exists() for folder in folders) == [False, True]


def test_comment_lines_of_an_included_file_do_not_part_two_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_STORE", str(tmp_path / "store"))
    cells = []
    for name in ("lane", "model"):
        cell = rc_cell(tmp_path / f"cells_{name}", "1k") / "rc.sp.inc"
        cell.write_text(f"* The cells of bench {name}\n{cell.read_text()}")
        cells.append(cell)
    first = spice.execute(RC_DECK.format(include=cells[0]), tmp_path / "a", "rc")
    assert spice.execute(RC_DECK.format(include=cells[1]), tmp_path / "b", "rc") == first
    assert (tmp_path / "b" / "rc.shared").exists()
    # A changed title line of the deck itself is a changed run.
    spice.execute(RC_DECK.format(include=cells[1]).replace("* rc step", "* rc step again"), tmp_path / "c", "rc")
    assert not (tmp_path / "c" / "rc.shared").exists()


def test_a_data_file_left_from_an_earlier_run_is_written_again(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_STORE", str(tmp_path / "store"))
    for name in ("a", "b"):
        rc_cell(tmp_path / name, "1k")
        (tmp_path / name / "rc.data").write_text("left from an earlier run\n")
    spice.execute(RC_DECK.format(include="rc.sp.inc"), tmp_path / "a", "rc")
    spice.execute(RC_DECK.format(include="rc.sp.inc"), tmp_path / "b", "rc")
    assert (tmp_path / "b" / "rc.shared").exists()
    assert (tmp_path / "b" / "rc.data").read_bytes() == (tmp_path / "a" / "rc.data").read_bytes()
    assert "earlier" not in (tmp_path / "b" / "rc.data").read_text()


def test_a_quoted_osdi_path_of_the_start_up_file_is_read(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_STORE", str(tmp_path / "store"))
    osdi = tmp_path / "model.osdi"
    osdi.write_bytes(b"first")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    deck = rc_cell(tmp_path / "a", "1k") / "rc.sp"
    deck.write_text(RC_DECK.format(include="rc.sp.inc"))
    first = spice.run_key(deck, init)
    osdi.write_bytes(b"second build")
    assert spice.run_key(deck, init) != first


def test_a_change_two_includes_down_gives_a_new_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_STORE", str(tmp_path / "store"))
    # outside the run folder: outer.inc holds only an include of rc.sp.inc
    cells = rc_cell(tmp_path / "cells", "1k")
    outer = cells / "outer.inc"
    outer.write_text(f".include {cells / 'rc.sp.inc'}\n")
    deck = RC_DECK.format(include=outer)
    first = spice.execute(deck, tmp_path / "a", "rc")
    stat = outer.stat()
    rc_cell(tmp_path / "cells", "2k")            # the inner file changes, the outer one not at all
    assert outer.stat().st_mtime_ns == stat.st_mtime_ns
    second = spice.execute(deck, tmp_path / "b", "rc")
    assert not (tmp_path / "b" / "rc.shared").exists()
    # 1 - exp(-1 ns / 2 ns) against 1 - exp(-1 ns / 1 ns)
    assert spice.values(second[0])["vend"] == pytest.approx(0.393, abs=0.01)
    assert spice.values(first[0])["vend"] == pytest.approx(0.632, abs=0.01)
