"""Short tests of the ctrl_flow bench's report reader (scripts/ctrl_flow_report.py) on report excerpts."""
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "ctrl_flow_report.py")
CASES = os.path.join(HERE, "cases", "ctrl_flow")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import ctrl_flow_report  # noqa: E402

# case file -> key of ctrl_flow_report.paths
LAYOUT = {"finish.rpt": "finish", "route_drc.rpt": "route_drc", "route.log": "route_log", "final.sdc": "sdc",
          "drc.log": "klayout", "sta_slow.rpt": "slow", "sta_fast.rpt": "fast"}


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def folder(tmp_path, **changes):
    """The flow's folder from the cases; changes name a case file (dots as _) and give its text, or None to drop it."""
    paths = ctrl_flow_report.paths(str(tmp_path))
    for name, key in LAYOUT.items():
        text = changes.get(name.replace(".", "_"), case(name))
        if text is None:
            continue
        os.makedirs(os.path.dirname(paths[key]), exist_ok=True)
        with open(paths[key], "w") as f:
            f.write(text)
    return str(tmp_path)


def run(path):
    r = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    figures = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return r, figures


def slack(text, setup, hold):
    return (text.replace("worst slack max 999.1931", f"worst slack max {setup}")
                .replace("worst slack max 999.6605", f"worst slack max {setup}")
                .replace("worst slack min 0.2934", f"worst slack min {hold}")
                .replace("worst slack min 0.1242", f"worst slack min {hold}"))


# KNOWN ANSWERS
def test_clean_run(tmp_path):
    r, figures = run(folder(tmp_path))
    assert r.returncode == 0, r.stderr
    assert figures == {"violations": 0, "slack_slow_ns": 0.2934, "slack_fast_ns": 0.1242}


def test_corners_not_swapped(tmp_path):
    r, figures = run(folder(tmp_path, sta_slow_rpt=slack(case("sta_slow.rpt"), 500.0, 0.7),
                            sta_fast_rpt=slack(case("sta_fast.rpt"), 600.0, 0.3)))
    assert r.returncode == 0, r.stderr
    assert figures["slack_slow_ns"] == 0.7 and figures["slack_fast_ns"] == 0.3


@pytest.mark.parametrize("setup, hold, worst", [
    (1.25, 0.5, 0.5),       # hold the worse
    (0.5, 1.25, 0.5),       # setup the worse
    (2.0, -0.052, -0.052),  # a hold miss stays negative
    (-1.5, 0.3, -1.5),      # a setup miss stays negative
])
def test_worse_of_setup_and_hold(tmp_path, setup, hold, worst):
    r, figures = run(folder(tmp_path, sta_slow_rpt=slack(case("sta_slow.rpt"), setup, hold),
                            sta_fast_rpt=slack(case("sta_fast.rpt"), hold + 10, setup + 10)))
    assert r.returncode == 0, r.stderr
    assert figures["slack_slow_ns"] == worst
    assert figures["slack_fast_ns"] == worst + 10


def test_violations_add_up(tmp_path):
    finish = case("finish.rpt").replace("hold violation count 0", "hold violation count 2") \
                               .replace("max slew violation count 0", "max slew violation count 1")
    route_log = case("route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    route_log += "[INFO ANT-0002] Found 5 net violations.\n"
    violation = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.2 ) on Layer Metal2\n"
    drc = case("drc.log").replace("M2.a: 0", "M2.a: 4").replace("Number of DRC errors: 0", "Number of DRC errors: 4")
    r, figures = run(folder(tmp_path, finish_rpt=finish, route_log=route_log, route_drc_rpt=violation * 3,
                            drc_log=drc))
    assert r.returncode == 0, r.stderr
    assert figures["violations"] == 2 + 1 + 3 + 5 + 4


def test_last_router_count_and_last_antenna_check(tmp_path):
    route_log = case("route.log").replace("Number of violations = 0.", "Number of violations = 1.")
    route_log += "[INFO ANT-0002] Found 2 net violations.\n"
    violation = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.2 ) on Layer Metal2\n"
    r, figures = run(folder(tmp_path, route_log=route_log, route_drc_rpt=violation))
    assert r.returncode == 0, r.stderr
    assert figures["violations"] == 1 + 2


# MISSING OR GARBLED REPORTS
@pytest.mark.parametrize("name", list(LAYOUT))
def test_missing_report_fails(tmp_path, name):
    r, figures = run(folder(tmp_path, **{name.replace(".", "_"): None}))
    assert r.returncode != 0 and figures == {}
    assert "ctrl_flow:" in r.stderr


@pytest.mark.parametrize("name, old, new", [
    ("sta_fast.rpt", "worst slack min 0.1242", "worst slack min nan"),
    ("sta_fast.rpt", "worst slack min 0.1242", "worst slack min INF"),
    ("sta_slow.rpt", "worst slack max 999.1931", "worst slack max 9x9"),
    ("sta_slow.rpt", "worst slack min 0.2934\n", ""),                                    # no hold slack
    ("sta_slow.rpt", "worst slack min 0.2934", "worst slack min 0.2934\nworst slack min 0.5"),  # two
    ("sta_slow.rpt", "corner slow", "corner fast"),                                      # the fast report twice
    ("sta_fast.rpt", "fast_1p32V_m40C", "slow_1p08V_125C"),                              # timed on the slow Liberty
    ("sta_fast.rpt", "fast_1p32V_m40C", "typ_1p20V_25C"),
    ("finish.rpt", "hold violation count 0", "hold violation count"),
    ("finish.rpt", "setup violation count 0", "setup violation count -1"),
    ("finish.rpt", "max cap violation count 0\n", ""),
    ("route.log", "[INFO DRT-0199]   Number of violations = 0.\n", ""),                 # last count lost
    ("route.log", "Number of violations = 0.", "Number of violations = many."),
    ("route.log", "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
                  "[INFO ANT-0002] Found 0 net violations.\n", ""),                      # no antenna check
    ("route.log", "Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n[INFO ANT-0002] Found 0",
                  "Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n[INFO ANT-0002] Found no"),
    ("route_drc.rpt", "", "violation type: Short\n"),                                   # report and log disagree
    ("route_drc.rpt", "", "something else\n"),
    ("drc.log", "Number of DRC errors: 0", "Number of DRC errors: 3"),                   # rules do not add up
    ("drc.log", "Number of DRC errors: 0\n", ""),                                        # deck ended early
    ("final.sdc", "set_timing_derate -early 0.9500\n", ""),
    ("final.sdc", "-late 1.0500", "-late 1.1000"),
    ("final.sdc", "-early 0.9500", "-early 0.9000"),
    ("final.sdc", "-late 1.0500", "-late 1.0500\nset_timing_derate -cell_check -late 1.1"),
])
def test_garbled_report_fails(tmp_path, name, old, new):
    text = case(name)
    assert old in text
    r, figures = run(folder(tmp_path, **{name.replace(".", "_"): text.replace(old, new, 1)}))
    assert r.returncode != 0 and figures == {}
    assert "ctrl_flow:" in r.stderr
