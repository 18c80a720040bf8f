from concurrent.futures import ThreadPoolExecutor

import pytest

from signoff_sim import simulate_form

CONFIG = "tests/cases/merge_rc.toml"
PARASITICS = {"rc": "rc", "merged": "c"}
BENCHES = {"sparams": ("gain", "stability"), "bias_point": ("iref", "iq_pa", "iq_drv", "iq_bias")}
CURRENTS = ("iq_pa", "iq_drv", "iq_bias")

# the rc sparams run is the longest, so two workers finish as soon as four would
JOBS = [("rc", "sparams"), ("rc", "bias_point"), ("merged", "sparams"), ("merged", "bias_point")]


def simulate(form, bench):
    return simulate_form(CONFIG, form, bench, BENCHES[bench], [f"parasitics={PARASITICS[form]}"])


@pytest.fixture(scope="module")
def figures():
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: simulate(*job), JOBS))
    found = {form: {} for form in PARASITICS}
    for (form, _), values in zip(JOBS, results):
        found[form].update(values)
    print()
    for row in ("gain", "stability", "iref", *CURRENTS):
        print(f"merge_rc tt {row}: rc {found['rc'][row]:.6g}, merged {found['merged'][row]:.6g}")
    return found


def test_merged_gain_follows_rc(figures):
    rc, merged = figures["rc"]["gain"], figures["merged"]["gain"]
    assert abs(merged - rc) <= 0.3, f"gain {merged:.3f} dB merged against {rc:.3f} dB on rc"


def test_merged_mu_follows_rc(figures):
    rc, merged = figures["rc"]["stability"], figures["merged"]["stability"]
    assert abs(merged - rc) <= 0.02, f"mu_min {merged:.4f} merged against {rc:.4f} on rc"


@pytest.mark.parametrize("row", CURRENTS)
def test_merged_stage_currents_follow_rc(figures, row):
    rc, merged = figures["rc"][row], figures["merged"][row]
    assert abs(merged - rc) <= 0.02 * abs(rc), (
        f"{row} {merged:.4f} mA merged against {rc:.4f} mA on rc, "
        f"{100 * (merged - rc) / rc:+.2f} %")
