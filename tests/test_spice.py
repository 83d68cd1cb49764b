from pathlib import Path

import pytest

from kisal import spice
from kisal.spice import BenchError

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "droop_log_ok.log").read_text()
BIAS = "xcore.xbias.sdeg"


# CORNER

def test_corner_reads_every_variable(environment):
    corner = spice.corner_from(environment)
    assert (corner.name, corner.vdd, corner.temp, corner.bias_node) == ("tt", 1.8, 27.0, BIAS)
    assert corner.header == Path(environment["SIGNOFF_HEADER"])
    assert corner.netlist == Path(environment["SIGNOFF_NETLIST"])
    assert corner.folder == Path(environment["SIGNOFF_DIR"])


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_CORNER", None), ("SIGNOFF_VDD", None), ("SIGNOFF_TEMP", None), ("SIGNOFF_HEADER", None),
    ("SIGNOFF_NETLIST", None), ("SIGNOFF_DIR", None), ("SIGNOFF_VDD", "1.8V"), ("SIGNOFF_VDD", "nan"),
    ("SIGNOFF_VDD", "18"), ("SIGNOFF_TEMP", "hot"), ("SIGNOFF_CORNER", " "),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice"), ("SIGNOFF_HEADER", "/nonexistent/header.spice")])
def test_corner_missing_or_garbled_variable_fails(environment, name, value):
    if value is None:
        del environment[name]
    else:
        environment[name] = value
    with pytest.raises(BenchError, match=name):
        spice.corner_from(environment)


def test_corner_folder_must_be_a_folder(environment):
    environment["SIGNOFF_DIR"] = environment["SIGNOFF_NETLIST"]
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        spice.corner_from(environment)


# INNER NETS

@pytest.mark.parametrize("netlist, name", [
    ("netlist_schematic.spice", "xcore.xbias.sdeg"), ("netlist_flat.spice", "xcore.xbias_sdeg")])
def test_inner_net_takes_the_netlist_name(netlist, name):
    assert spice.inner_net(CASES / netlist, BIAS) == name


def test_inner_net_missing_from_the_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match=r"neither xcore\.xbias\.sdeg nor xcore\.xbias_sdeg"):
        spice.inner_net(CASES / "netlist_unlabelled.spice", BIAS)
    (tmp_path / "cells.spice").write_text(".subckt kisal_pass vin gate out\n.ends kisal_pass\n")
    with pytest.raises(BenchError, match="no subcircuit kisal_core"):
        spice.inner_net(tmp_path / "cells.spice", BIAS)


# NGSPICE LOG

def test_clean_log_passes():
    spice.check_log(LOG, 27.0, Path("droop_seed.sp"))


@pytest.mark.parametrize("text, reason", [
    ((CASES / "droop_log_timestep.log").read_text(), "Timestep too small"),
    (LOG.replace("Using SPARSE", "Error: unknown subckt: xdiv vout fb 0 kisal_divider\nUsing SPARSE"), "unknown subckt"),
    (LOG.replace("Doing analysis at TEMP = 27.000000", "Doing analysis at TEMP = 85.000000"), "not at the corner"),
    (LOG.replace("Doing analysis", "Skipping analysis"), "no analysis"),
    ("", "no analysis")])
def test_bad_log_fails(text, reason):
    with pytest.raises(BenchError, match=reason):
        spice.check_log(text, 27.0, Path("droop_seed.sp"))


def test_ngspice_runs_a_deck_and_fails_on_a_broken_one(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.control\nset num_threads=1\n"
                    "tran 10p 5n\nwrdata rc.txt v(b)\n.endc\n.end\n")
    spice.check_log(spice.run_ngspice(deck), 27.0, deck)
    assert (tmp_path / "rc.txt").is_file()
    deck.write_text("broken\nq1 a b c nokit_model\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(BenchError):
        spice.check_log(spice.run_ngspice(deck), 27.0, deck)
