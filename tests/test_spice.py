import pytest

from esparl.spice import junction, log_times

LOG = """No. of Data Rows : 11208
Total elapsed time (seconds) = 12.075
Total DRAM available = 24103.863 MB.
Total analysis time (seconds) = 11.5
Transient analysis time = 11.49
"""


def test_log_times_reads_both_lines():
    assert log_times(LOG) == {"elapsed": pytest.approx(12.075), "analysis": pytest.approx(11.5)}


def test_log_times_keeps_the_last_analysis():
    assert log_times(LOG + "Total analysis time (seconds) = 20.25\n")["analysis"] == pytest.approx(20.25)


def test_log_without_rusage_has_no_times():
    assert log_times("ngspice-45 done\n") == {}


def test_a_transient_without_a_maximum_step_is_refused(tmp_path):
    from esparl.spice import Bench, Corner, SimulationError

    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    bench = Bench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run",
                  Corner("tt", "tt", 1.8, 27, 20))
    with pytest.raises(SimulationError, match="maximum step"):
        bench.run("short", "r1 a 0 1k", "tran 10p 1n", ["v(a)"])
    with pytest.raises(SimulationError, match="maximum step"):
        bench.run("short", "r1 a 0 1k", "tran 10p 1n 0 uic", ["v(a)"])


def test_junction_of_one_finger():
    assert junction(2) == "ad=0.58 as=0.58 pd=4.58 ps=4.58"


def test_junction_shares_inner_strips():
    # four fingers of 12 um: the drain sits on two strips, the source on three
    assert junction(48, 4) == "ad=6.96 as=10.44 pd=49.16 ps=73.74"
    assert junction(8, 2) == "ad=1.16 as=2.32 pd=8.58 ps=17.16"


def test_every_deck_names_klu_once(tmp_path):
    from esparl.spice import Bench, Corner, with_klu

    assert with_klu("") == ["klu"]
    assert with_klu("reltol=1e-4 KLU") == ["reltol=1e-4", "KLU"]
    assert with_klu("gmin=1e-15 method=gear") == ["klu", "gmin=1e-15", "method=gear"]
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    bench = Bench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run",
                  Corner("tt", "tt", 1.8, 27, 20))
    text, _ = bench.deck("short", "r1 a 0 1k", "op", ["v(a)"], options="gmin=1e-15")
    assert [line for line in text.splitlines() if line.startswith(".options")] == [".options klu gmin=1e-15"]


def test_noise_decks_leave_out_klu_and_save(tmp_path):
    import pytest

    from esparl.spice import Bench, Corner, SimulationError

    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    bench = Bench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run",
                  Corner("tt", "tt", 1.8, 27, 20))
    steps = [([], "noise v(a) vin dec 10 1e3 1e6 1"),
             (["alter vin dc = 0.5"], "noise v(a) vin dec 10 1e3 1e6 1")]
    text, raws = bench.noise_deck("two", "r1 a 0 1k", steps, options="klu reltol=1e-4")
    lines = text.splitlines()
    assert ".options reltol=1e-4" in lines
    assert not any(line.startswith(".save") for line in lines)
    assert [line for line in lines if line.startswith(".options")] == [".options reltol=1e-4"]
    assert [line for line in lines if line.startswith("setplot")] == ["setplot noise1", "setplot noise3"]
    assert lines.index("alter vin dc = 0.5") < lines.index("setplot noise3")
    assert [raw.name for raw in raws] == ["two_00.raw", "two_01.raw"]
    text, _ = bench.deck("one", "r1 a 0 1k", "noise v(a) vin dec 10 1e3 1e6 1", ["onoise_spectrum"])
    assert ".options" not in text and "setplot noise1" in text
    with pytest.raises(SimulationError):
        bench.noise_deck("bad", "r1 a 0 1k", [([], "op")])


def test_every_multi_finger_device_shares_its_inner_strips():
    import re
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent / "analog"
    checked = 0
    for path in sorted(root.glob("*.spice")):
        for line in path.read_text().splitlines():
            params = dict(re.findall(r"(\w+)=([0-9.]+)", line))
            if line.startswith(("x", "X")) and int(params.get("nf", 1)) > 1:
                expected = dict(pair.split("=") for pair in junction(float(params["w"]), int(params["nf"])).split())
                assert {key: float(params[key]) for key in expected} == \
                    pytest.approx({key: float(value) for key, value in expected.items()}), f"{path.name}: {line}"
                checked += 1
    assert checked > 0


def test_junction_errors_name_a_device_whose_strips_are_not_its_fingers():
    from esparl.spice import junction_errors
    good = "xm1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 " + junction(2, 2)
    bad = "xm2 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 " + junction(2, 1)
    checked, errors = junction_errors("\n".join(["* comment", good, bad, "r1 a b 1k"]))
    assert checked == 2
    assert {error[0] for error in errors} == {"xm2"}
