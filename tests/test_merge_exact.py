from concurrent.futures import ThreadPoolExecutor

import pytest

from signoff_sim import simulate_form

CONFIG = "tests/cases/merge_exact.toml"
FORMS = ("fingers", "merged_unwired")
BENCHES = {"sparams": ("gain", "stability"), "idle": ("iq_pa", "iq_drv")}


def simulate(form, bench):
    return simulate_form(CONFIG, form, bench, BENCHES[bench])


@pytest.fixture(scope="module")
def figures():
    jobs = [(form, bench) for form in FORMS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))
    found = {form: {} for form in FORMS}
    for (form, _), values in zip(jobs, results):
        found[form].update(values)
    return found


def test_merged_gain_equals_the_fingers(figures):
    assert abs(figures["merged_unwired"]["gain"] - figures["fingers"]["gain"]) <= 0.01


def test_merged_mu_equals_the_fingers(figures):
    assert abs(figures["merged_unwired"]["stability"] - figures["fingers"]["stability"]) <= 0.005


@pytest.mark.parametrize("row", ["iq_pa", "iq_drv"])
def test_merged_stage_currents_equal_the_fingers(figures, row):
    fingers, merged = figures["fingers"][row], figures["merged_unwired"][row]
    assert abs(merged - fingers) <= 1e-3 * abs(fingers)
