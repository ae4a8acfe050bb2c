"""Output noise model tests."""
import math
import pathlib

import numpy as np
import pytest

from isotrim import netlist, noise
from isotrim.noise import NoiseError

KT_300 = 1.380649e-23 * 300.15
CASES = pathlib.Path(__file__).resolve().parent / "cases"
GRID = noise.frequencies((20, 10.0, 100e3))
# a filter that passes the tap and adds nothing
NO_FILTER = (1.0, np.zeros(GRID.size))


def parts_of(**given):
    sources = {name: np.zeros(GRID.size) for name in noise.SOURCES}
    sources.update(given)
    return sources


def unit_gains():
    return {name: 1.0 for name in noise.SOURCES}


# Thermal noise

def test_resistor_gives_4ktr():
    density = noise.thermal_density(1e3, 27.0)
    print(f"1 kohm at 27 C: {density * 1e9:.4f} nV/rtHz")
    assert density == pytest.approx(math.sqrt(4 * KT_300 * 1e3), rel=1e-12)
    assert density == pytest.approx(4.070e-9, rel=1e-3)


def test_thermal_noise_follows_resistance_and_temperature():
    assert noise.thermal_density(4e3, 27.0) == pytest.approx(2 * noise.thermal_density(1e3, 27.0))
    hot, cold = noise.thermal_density(1e3, 125.0), noise.thermal_density(1e3, -40.0)
    assert hot / cold == pytest.approx(math.sqrt(398.15 / 233.15))


@pytest.mark.parametrize("resistance, temp", [(-1.0, 27.0), ("garbled", 27.0), (1e3, float("nan")), (1e3, -300.0)])
def test_thermal_noise_rejects_bad_input(resistance, temp):
    with pytest.raises(NoiseError):
        noise.thermal_density(resistance, temp)


def test_resistor_alone_reaches_vref_as_4ktr():
    thermal = noise.thermal_density(180e3, 27.0)
    total, parts = noise.combine(GRID, parts_of(rtap=np.full(GRID.size, thermal)), unit_gains(), *NO_FILTER, 1.0,
                                 np.zeros(GRID.size))
    assert np.allclose(total, thermal, rtol=1e-12)
    assert np.allclose(parts["rtap"], thermal, rtol=1e-12)


# Integration

def test_flat_density_integrates_to_its_bandwidth():
    density = np.full(GRID.size, 100e-9)
    print(f"flat 100 nV/rtHz over 10 Hz to 100 kHz: {noise.integrate(GRID, density, 10, 100e3) * 1e6:.4f} uVrms")
    assert noise.integrate(GRID, density, 10, 100e3) == pytest.approx(100e-9 * math.sqrt(100e3 - 10), rel=1e-12)
    assert noise.integrate(GRID, density, 15, 1.5e3) == pytest.approx(100e-9 * math.sqrt(1.5e3 - 15), rel=1e-12)


def test_flicker_density_integrates_to_its_log_span():
    density = 1e-6 / np.sqrt(GRID)
    expected = math.sqrt(1e-12 * math.log(100e3 / 10))
    assert noise.integrate(GRID, density, 10, 100e3) == pytest.approx(expected, rel=1e-9)
    assert noise.integrate(GRID, density, 20, 2e3) == pytest.approx(math.sqrt(1e-12 * math.log(100)), rel=1e-9)


def test_integral_takes_only_its_band():
    density = np.where(GRID < 1e3, 1e-6, 1e-9)
    upper = noise.integrate(GRID, density, 2e3, 100e3)
    assert upper == pytest.approx(1e-9 * math.sqrt(98e3), rel=1e-12)


def test_integral_of_zero_density_is_zero():
    assert noise.integrate(GRID, np.zeros(GRID.size), 10, 100e3) == 0.0


@pytest.mark.parametrize("band", [(1.0, 100e3), (10.0, 1e6), (1e3, 1e3), (1e3, 10.0)])
def test_integral_rejects_band_outside_grid(band):
    with pytest.raises(NoiseError):
        noise.integrate(GRID, np.ones(GRID.size), *band)


@pytest.mark.parametrize("density", [np.full(GRID.size, np.nan), -np.ones(GRID.size), np.ones(GRID.size - 1),
                                     ["garbled"] * GRID.size, np.ones((2, GRID.size))])
def test_integral_rejects_garbled_density(density):
    with pytest.raises(NoiseError):
        noise.integrate(GRID, density, 10, 100e3)


@pytest.mark.parametrize("grid", [GRID[::-1], np.zeros(GRID.size), [10.0], "garbled"])
def test_integral_rejects_garbled_grid(grid):
    with pytest.raises(NoiseError):
        noise.integrate(grid, np.ones(np.size(grid)), 10, 100e3)


def test_sweep_matches_ngspice_decades():
    assert GRID.size == 81
    assert GRID[0] == 10.0 and GRID[-1] == pytest.approx(100e3)
    assert noise.frequencies((20, 0.1, 1e6)).size == 141
    assert noise.sweep_text((20, 0.1, 1e6)) == "dec 20 0.1 1e+06"


@pytest.mark.parametrize("sweep", [(0, 10, 100), (2.5, 10, 100), (20, 100, 10), (20, -1, 10), (20, 10), None])
def test_sweep_rejects_garbled_input(sweep):
    with pytest.raises(NoiseError):
        noise.frequencies(sweep)


# Gains of the core's equations

def test_gains_of_a_balanced_core():
    gains = noise.coefficients(10e3, 10e3, 20e3, 180e3, 1)
    assert complex(gains["q1"]) == pytest.approx(10.5)
    assert complex(gains["q2"]) == pytest.approx(-9.5)
    assert complex(gains["r2"]) == pytest.approx(-9.5)
    assert complex(gains["ea"]) == pytest.approx(-9.5)
    assert complex(gains["rtap"]) == pytest.approx(1.0)
    assert complex(gains["selector"]) == pytest.approx(1.0)
    assert complex(gains["mp1"]) == pytest.approx(285e3)
    assert complex(gains["mp2"]) == pytest.approx(-285e3)


def test_gains_tell_q1_from_q2_slopes():
    # r_e1 12k and r_e2 11k: R2 + r_e2 - r_e1 is 23k, and 25k if the two were swapped
    gains = noise.coefficients(12e3, 11e3, 24e3, 180e3, 1)
    assert complex(gains["q1"]) == pytest.approx(1 + 192 / 23)
    assert complex(gains["mp1"]) == pytest.approx(192e3 * (1 + 12 / 23))
    assert complex(gains["mp2"]) == pytest.approx(-192e3 / 23e3 * 35e3)
    swapped = noise.coefficients(11e3, 12e3, 24e3, 180e3, 1)
    assert complex(swapped["q1"]) == pytest.approx(1 + 191 / 25)


def test_gains_with_a_mirror_ratio_of_3():
    # R2 + r_e2 - 3 r_e1 is 20k; MP2's noise reaches branch 1 three times over
    gains = noise.coefficients(10e3, 10e3, 40e3, 180e3, 3)
    assert complex(gains["q1"]) == pytest.approx(29.5)
    assert complex(gains["q2"]) == pytest.approx(-28.5)
    assert complex(gains["ea"]) == pytest.approx(-28.5)
    assert complex(gains["mp1"]) == pytest.approx(475e3)
    assert complex(gains["mp2"]) == pytest.approx(-1.425e6)
    single = noise.coefficients(10e3, 10e3, 40e3, 180e3, 1)
    assert complex(single["q1"]) == pytest.approx(1 + 190 / 40)


def test_gains_without_loop_leave_only_direct_paths():
    gains = noise.coefficients(10e3, 10e3, 20e3, 180e3, 1, loop=0.0)
    assert complex(gains["ea"]) == 0 and complex(gains["r2"]) == 0 and complex(gains["mp2"]) == 0
    assert complex(gains["q1"]) == pytest.approx(1.0)
    assert complex(gains["mp1"]) == pytest.approx(190e3)


def test_gains_follow_the_loop_factor():
    loop = np.array([1.0, 0.5, 0.5j])
    gains = noise.coefficients(10e3, 10e3, 20e3, 180e3, 1, loop=loop)
    assert np.allclose(gains["ea"], -9.5 * loop)
    assert np.allclose(gains["q1"], 1 + 9.5 * loop)


@pytest.mark.parametrize("values", [(30e3, 10e3, 15e3, 180e3, 1), (10e3, 10e3, 0.0, 180e3, 1),
                                    (10e3, float("nan"), 20e3, 180e3, 1), (-10e3, 10e3, 20e3, 180e3, 1),
                                    (10e3, 10e3, 20e3, "garbled", 1), (10e3, 10e3, 15e3, 180e3, 3),
                                    (10e3, 10e3, 20e3, 180e3, 0), (10e3, 10e3, 20e3, 180e3, None)])
def test_gains_reject_bad_points(values):
    with pytest.raises(NoiseError):
        noise.coefficients(*values)


# Combining the sources

def test_gain_path_doubles_with_its_gain():
    sources = parts_of(ea=np.full(GRID.size, 50e-9), q1=np.full(GRID.size, 10e-9))
    gains = unit_gains()
    single, _ = noise.combine(GRID, sources, gains, *NO_FILTER, 1.0, np.zeros(GRID.size))
    double, _ = noise.combine(GRID, sources, gains, *NO_FILTER, 2.0, np.zeros(GRID.size))
    assert np.allclose(double, 2 * single)
    gains["ea"] = 2.0
    _, parts = noise.combine(GRID, sources, gains, *NO_FILTER, 1.0, np.zeros(GRID.size))
    assert np.allclose(parts["ea"], 100e-9) and np.allclose(parts["q1"], 10e-9)


def test_sources_add_in_power_and_buffer_noise_skips_the_gain():
    sources = parts_of(r2=np.full(GRID.size, 3e-9))
    gains = unit_gains()
    gains["r2"] = -1.0
    total, parts = noise.combine(GRID, sources, gains, *NO_FILTER, 1.0, np.full(GRID.size, 4e-9))
    assert np.allclose(total, 5e-9)
    total, _ = noise.combine(GRID, parts_of(), gains, *NO_FILTER, 10.0, np.full(GRID.size, 4e-9))
    assert np.allclose(total, 4e-9)


def test_combine_takes_complex_gains_by_magnitude():
    gains = unit_gains()
    gains["ea"] = np.full(GRID.size, 3 + 4j)
    total, _ = noise.combine(GRID, parts_of(ea=np.full(GRID.size, 1e-9)), gains, *NO_FILTER, 1.0,
                             np.zeros(GRID.size))
    assert np.allclose(total, 5e-9)


def test_combine_names_a_missing_source():
    sources = parts_of()
    del sources["mp2"]
    with pytest.raises(NoiseError, match="mp2"):
        noise.combine(GRID, sources, unit_gains(), *NO_FILTER, 1.0, np.zeros(GRID.size))


@pytest.mark.parametrize("garble", ["short", "nan", "negative", "text"])
def test_combine_rejects_garbled_density(garble):
    bad = {"short": np.ones(GRID.size - 3), "nan": np.full(GRID.size, np.nan),
           "negative": -np.ones(GRID.size), "text": ["x"] * GRID.size}[garble]
    with pytest.raises(NoiseError, match="R2 string"):
        noise.combine(GRID, parts_of(r2=bad), unit_gains(), *NO_FILTER, 1.0, np.zeros(GRID.size))


def test_combine_rejects_garbled_buffer():
    with pytest.raises(NoiseError, match="buffer"):
        noise.combine(GRID, parts_of(), unit_gains(), *NO_FILTER, np.full(GRID.size, np.inf), np.zeros(GRID.size))
    with pytest.raises(NoiseError, match="buffer"):
        noise.combine(GRID, parts_of(), unit_gains(), *NO_FILTER, 1.0, np.zeros(GRID.size - 1))


def test_filter_gain_carries_the_core_but_not_its_own_noise():
    sources = parts_of(q1=np.full(GRID.size, 40e-9))
    own = np.full(GRID.size, 30e-9)
    total, parts = noise.combine(GRID, sources, unit_gains(), 0.5, own, 2.0, np.zeros(GRID.size))
    assert np.allclose(parts["q1"], 40e-9)
    assert np.allclose(parts["filter"], 60e-9)
    assert np.allclose(total, math.hypot(40e-9, 60e-9))


def test_combine_takes_a_complex_filter_gain_by_magnitude():
    lag = 1 / (1 + 1j * GRID / 600.0)
    total, _ = noise.combine(GRID, parts_of(rtap=np.full(GRID.size, 10e-9)), unit_gains(), lag,
                             np.zeros(GRID.size), 1.0, np.zeros(GRID.size))
    assert np.allclose(total, 10e-9 * np.abs(lag))


@pytest.mark.parametrize("gain, density", [(np.full(GRID.size, np.nan), np.zeros(GRID.size)),
                                           (1.0, -np.ones(GRID.size)), (1.0, np.zeros(GRID.size - 2))])
def test_combine_rejects_garbled_filter(gain, density):
    with pytest.raises(NoiseError, match="filter"):
        noise.combine(GRID, parts_of(), unit_gains(), gain, density, 1.0, np.zeros(GRID.size))


# Selector, slopes and loop

def test_selector_path_of_code_16_and_5():
    assert noise.selector_path(16) == ["xs0_16", "xs1_8", "xs2_4", "xs3_2", "xs4_1"]
    assert noise.selector_path(5) == ["xs0_5", "xs1_2", "xs2_1", "xs3_0", "xs4_0"]
    assert noise.selector_path(np.int64(31)) == ["xs0_31", "xs1_15", "xs2_7", "xs3_3", "xs4_1"]


@pytest.mark.parametrize("code", [-1, 32, 16.5, "16", None, True])
def test_selector_path_rejects_bad_codes(code):
    with pytest.raises(NoiseError):
        noise.selector_path(code)


def test_slope_of_a_diode_is_vt_over_current():
    thermal = 0.025865
    slope = noise.slope(lambda current: thermal * math.log(current / 1e-17), 2.5e-6)
    assert slope == pytest.approx(thermal / 2.5e-6, rel=1e-3)
    with pytest.raises(NoiseError):
        noise.slope(lambda current: current, 0.0)


def test_unity_gain_of_an_integrator():
    crossing = noise.unity_gain(GRID, 20e3 / (1j * GRID))
    assert crossing == pytest.approx(20e3, rel=1e-6)
    assert noise.unity_gain(GRID, np.full(GRID.size, 10.0)) is None


def test_estimate_names_missing_environment_and_netlist(tmp_path):
    with pytest.raises(NoiseError, match="SIGNOFF_NETLIST"):
        noise.estimate({"SIGNOFF_DIR": str(tmp_path)}, 16)
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}
    with pytest.raises(NoiseError, match="cannot read"):
        noise.estimate(env, 16)
    env["SIGNOFF_VDD"] = "garbled"
    with pytest.raises(NoiseError, match="SIGNOFF_VDD"):
        noise.estimate(env, 16)


# Array network at the tap

def test_tap_resistance_of_the_parallel_ladder():
    steps = np.full(31, 1.29e3)
    chain = steps.sum()
    below = 40e3
    # code 16: 16 units below the tap, across 15 units above it in series with the shunt
    lower, upper = 16 * 1.29e3, 15 * 1.29e3 + 17.8e3
    assert noise.tap_resistance(below, steps, 17.8e3, 16) == pytest.approx(below + lower * upper / (lower + upper))
    assert noise.tap_resistance(below, steps, 17.8e3, 0) == pytest.approx(below)
    assert noise.tap_resistance(below, steps, 17.8e3, 31) == pytest.approx(below + chain * 17.8e3 / (chain + 17.8e3))
    # an open shunt leaves the chain below the tap, a shorted one the chain below and above in parallel
    assert noise.tap_resistance(below, steps, 1e18, 10) == pytest.approx(below + 10 * 1.29e3, rel=1e-9)
    assert noise.tap_resistance(below, steps, 1e-9, 10) == pytest.approx(below + 10 * 21 / 31 * 1.29e3, rel=1e-9)
    print(f"code 16: {noise.tap_resistance(below, steps, 17.8e3, 16) / 1e3:.3f} kohm at the tap")


@pytest.mark.parametrize("below, shunt, code", [(40e3, 17.8e3, 32), (40e3, 17.8e3, -1), (40e3, 0.0, 16),
                                                (-1.0, 17.8e3, 16), ("garbled", 17.8e3, 16)])
def test_tap_resistance_rejects_bad_input(below, shunt, code):
    with pytest.raises(NoiseError):
        noise.tap_resistance(below, np.full(31, 1.29e3), shunt, code)


def test_network_puts_va_and_the_body_at_ground():
    array = netlist.Array(*netlist.read(CASES / "array_netlist.spice", "demo_array"))
    lines = noise._network(array.r1 + array.shunt).splitlines()
    assert lines[0] == "xr1_0 0 n_r1n1 0 sky130_fd_pr__res_generic_nd w=0.5 l=20.6"
    assert lines[-1] == "xrls0 n_t0 n_vt1 0 sky130_fd_pr__res_generic_nd w=0.5 l=76.68"
    assert noise._network(array.ladder[30]) == "xrl30 n_t30 n_vt1 0 sky130_fd_pr__res_high_po w=1.41 l=4.59"


# Output filter
# the tables hold an ideal 24 Mohm and 11 pF at 27 C, two points a decade
FILTER_GRID = noise.frequencies((2, 10.0, 100e3))
FILTER_TABLES = {"noise": "noise_filter_noise.txt", "ac": "noise_filter_ac.txt", "dc": "noise_filter_dc.txt"}


def read_filter(**names):
    tables = dict(FILTER_TABLES, **names)
    paths = [CASES / tables[key] for key in ("noise", "ac", "dc")]
    return noise.read_filter(*paths, FILTER_GRID, 27.0)


def test_half_power_of_a_single_pole_on_a_sparse_grid():
    grid = noise.frequencies((1, 10.0, 100e3))
    assert noise.half_power(grid, 1 / (1 + 1j * grid / 603.0)) == pytest.approx(603.0, rel=1e-9)
    assert noise.half_power(grid, np.ones(grid.size)) is None


def test_filter_of_an_ideal_rc():
    filtered = read_filter()
    corner = 1 / (2 * math.pi * 24e6 * 11e-12)
    print(f"ideal filter: {filtered['resistance'] / 1e6:.4f} Mohm, corner {filtered['corner']:.2f} Hz"
          f" against {corner:.2f} Hz, {filtered['capacitance'] * 1e12:.4f} pF, thermal {filtered['thermal']:.5f}")
    assert filtered["resistance"] == pytest.approx(24e6, rel=1e-6)
    assert filtered["corner"] == pytest.approx(corner, rel=0.01)
    assert filtered["capacitance"] == pytest.approx(11e-12, rel=0.01)
    assert filtered["thermal"] == pytest.approx(1.0, rel=1e-6)
    assert np.allclose(np.abs(filtered["transfer"]), 1 / np.abs(1 + 1j * FILTER_GRID / corner), rtol=1e-6)
    assert filtered["density"][0] == pytest.approx(noise.thermal_density(24e6, 27.0), rel=1e-3)


def test_filter_with_its_bypass_closed():
    with pytest.raises(NoiseError, match="3 dB"):
        read_filter(ac="noise_filter_closed_ac.txt", dc="noise_filter_closed_dc.txt")


def test_filter_with_wrong_probe_currents():
    with pytest.raises(NoiseError, match="probe currents"):
        read_filter(dc="noise_filter_probe.txt")


def test_filter_resistor_without_noise():
    with pytest.raises(NoiseError, match="4kTR"):
        read_filter(noise="noise_filter_noiseless.txt")


@pytest.mark.parametrize("table", sorted(FILTER_TABLES))
def test_filter_with_a_missing_table(table):
    with pytest.raises(NoiseError, match="cannot read"):
        read_filter(**{table: "noise_filter_none.txt"})


@pytest.mark.parametrize("table", sorted(FILTER_TABLES))
def test_filter_with_a_garbled_table(table):
    with pytest.raises(NoiseError):
        read_filter(**{table: "noise_filter_garbled.txt"})


def test_filter_tables_of_another_sweep():
    with pytest.raises(NoiseError, match="frequencies"):
        noise.read_filter(*(CASES / FILTER_TABLES[key] for key in ("noise", "ac", "dc")),
                          noise.frequencies((2, 1.0, 10e3)), 27.0)
