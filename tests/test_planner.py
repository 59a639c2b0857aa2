import pytest

from giamix.planner import Plan, accepts, conflicts

SPEC_PLAN = Plan(11.92e3, 201.457e3, 18.543e3)
BIN_HZ = 10.24e6 / 2048


def test_specified_plan_is_accepted():
    assert SPEC_PLAN.lo == pytest.approx(220e3)
    assert accepts(SPEC_PLAN)


def test_third_harmonic_on_f_hd_is_rejected():
    plan = Plan(11.92e3, 201.457e3, 3 * 11.92e3)
    found = conflicts(plan)
    assert ("3*f_L", "f_HD") in {(c.product, c.bin_name) for c in found}


def test_mixer_product_of_f_l_harmonic_is_rejected():
    # 17 * 11.85 kHz = 201.45 kHz, which the LO moves to 7 Hz from f_HD
    found = conflicts(Plan(11.85e3, 201.457e3, 18.543e3))
    assert [(c.product, c.bin_name, round(c.distance)) for c in found] == [("|1*LO-17*f_L|", "f_HD", 7)]


def test_product_one_bin_from_f_hd_is_rejected():
    # |LO - 21*f_L| = 235 - 210 = 25 kHz, one bin above f_HD = 20 kHz
    near = Plan(2 * BIN_HZ, 43 * BIN_HZ, 4 * BIN_HZ)
    assert accepts(near)
    found = conflicts(near, guard_hz=2 * BIN_HZ)
    assert [(c.product, c.bin_name, c.distance) for c in found] == [("|1*LO-21*f_L|", "f_HD", BIN_HZ)]


BENCH_PLAN = Plan(8 * BIN_HZ, 290.17e3, 2 * BIN_HZ)
COMMENSURATE_PLAN = Plan(30e3, 240e3, 20e3)
HIGH_ORDER = {"highest": 1601, "max_frequency": 5.12e6}


def test_impedance_bench_plan_keeps_two_bins():
    assert accepts(BENCH_PLAN) and accepts(BENCH_PLAN, guard_hz=2 * BIN_HZ)


def test_impedance_bench_plan_keeps_one_bin_at_high_order():
    assert accepts(BENCH_PLAN, guard_hz=BIN_HZ, **HIGH_ORDER)


def test_specified_plan_is_accepted_at_high_order():
    assert accepts(SPEC_PLAN, **HIGH_ORDER)


def test_commensurate_plan_is_rejected_at_high_order():
    # 3*260 - 25*30 = 30 kHz and 27*30 - 3*260 = 30 kHz land exactly on the f_L bin
    assert accepts(COMMENSURATE_PLAN)
    found = {(c.product, c.bin_name, c.distance) for c in conflicts(COMMENSURATE_PLAN, **HIGH_ORDER)}
    assert ("|3*LO-25*f_L|", "f_L", 0.0) in found and ("|3*LO-27*f_L|", "f_L", 0.0) in found


def test_bandwidth_drops_harmonics_above_it():
    # the 27th harmonic of f_L is 810 kHz, so a 700 kHz bandwidth leaves the f_L products out
    narrow = conflicts(COMMENSURATE_PLAN, highest=1601, max_frequency=700e3)
    assert not [c for c in narrow if c.bin_name == "f_L"]


def test_order_edge_in_both_orders():
    assert not [c for c in conflicts(COMMENSURATE_PLAN, highest=23) if c.bin_name == "f_L"]
    assert [c for c in conflicts(COMMENSURATE_PLAN, highest=25) if c.bin_name == "f_L"]


def test_wanted_products_are_not_conflicts():
    plan = BENCH_PLAN
    products = {c.product for c in conflicts(plan, guard_hz=1.0)}
    assert "|1*LO-1*f_H|" not in products and "1*f_L" not in products


def test_guard_edge_in_both_orders():
    plan = Plan(11.92e3, 201.457e3, 3 * 11.92e3 + 150.0)
    assert conflicts(plan, guard_hz=200.0)
    assert not [c for c in conflicts(plan, guard_hz=100.0) if c.product == "3*f_L"]


@pytest.mark.parametrize("plan", [Plan(0.0, 201e3, 18e3), Plan(11e3, -1.0, 18e3), Plan(11e3, 201e3, 0.0)])
def test_non_physical_plan_fails(plan):
    with pytest.raises(ValueError):
        conflicts(plan)


@pytest.mark.parametrize("check", [{"highest": 0}, {"max_frequency": 0.0}, {"max_frequency": -1e6}])
def test_non_physical_check_fails(check):
    with pytest.raises(ValueError):
        conflicts(SPEC_PLAN, **check)
