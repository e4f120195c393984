# ----------------------------------------------------------------------------
# test_limiterfit.py  limiter model fit against curves with known answers
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest

from rivclamp import limiterfit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OSDI = ROOT / "build" / "model" / "rivclamp_limiter.osdi"

# the parameters that tests/cases/make_cases.py wrote the curves with
KNOWN = {"vlim": 1.985, "step": 0.0245, "slope": 0.04, "knee": 2.5e-3}


def curves(suffix=""):
    return {code: limiterfit.curve_points(CASES / f"limiter_code{code}{suffix}.dat") for code in (8, 12)}


def assert_known(shunt):
    assert shunt["vlim"] == pytest.approx(KNOWN["vlim"], abs=20e-6)
    assert shunt["step"] == pytest.approx(KNOWN["step"], rel=1e-3)
    assert shunt["slope"] == pytest.approx(KNOWN["slope"], rel=1e-2)
    assert shunt["knee"] == pytest.approx(KNOWN["knee"], rel=1e-2)


# ============================================================================
# Shunt curve
# ============================================================================

@pytest.mark.parametrize("suffix", ["", "_reversed"])
def test_known_curve(suffix):
    shunt = limiterfit.fit_shunt(curves(suffix))

    assert_known(shunt)
    assert shunt["rms"] < 10e-6


def test_factor_of_two_in_current_is_caught():
    doubled = {code: (vrec, 2 * ishunt) for code, (vrec, ishunt) in curves().items()}
    shunt = limiterfit.fit_shunt(doubled)

    # twice the current at each V_rec reaches 100 uA about 2 mV lower
    assert shunt["vlim"] < KNOWN["vlim"] - 1e-3
    with pytest.raises(AssertionError):
        assert_known(shunt)


def test_swapped_codes_give_a_negative_step():
    known = curves()
    swapped = {8: known[12], 12: known[8]}
    shunt = limiterfit.fit_shunt(swapped)

    assert shunt["step"] == pytest.approx(-KNOWN["step"], rel=1e-3)
    assert shunt["vlim"] == pytest.approx(KNOWN["vlim"] + 4 * KNOWN["step"], abs=20e-6)


def test_model_equations_invert():
    parameters = limiterfit.LimiterParameters(iq=80e-9, iq_exponent=3.0, **KNOWN)
    currents = np.array([1e-7, 1e-5, 1e-4, 2e-3])
    vrec = limiterfit.vrec_at_current(currents, 12, **KNOWN)

    assert limiterfit.shunt_current(vrec, 12, parameters) == pytest.approx(currents, rel=1e-9)
    assert limiterfit.limit_voltage(parameters, 8) == KNOWN["vlim"]


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_missing_file():
    with pytest.raises(limiterfit.FitError, match="no such"):
        limiterfit.curve_points(CASES / "limiter_code3.dat")


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "no_ishunt.dat", "empty.dat"])
def test_garbled_file(name):
    with pytest.raises(limiterfit.FitError):
        limiterfit.curve_points(CASES / name)


def test_unsettled_rows_left_out(tmp_path):
    path = tmp_path / "curve.dat"
    path.write_text("vrec ishunt settled\n2.0001 1e-4 1\n1.9990 3e-7 0\n2.0003 2e-3 1\n")
    vrec, ishunt = limiterfit.curve_points(path)

    assert list(vrec) == [2.0001, 2.0003]
    assert list(ishunt) == [1e-4, 2e-3]


def test_settled_flag_must_be_0_or_1(tmp_path):
    path = tmp_path / "curve.dat"
    path.write_text("vrec ishunt settled\n2.0001 1e-4 1\n1.9990 3e-7 0.5\n2.0003 2e-3 1\n")
    with pytest.raises(limiterfit.FitError, match="settled"):
        limiterfit.curve_points(path)


def test_centre_code_needed():
    known = curves()
    with pytest.raises(limiterfit.FitError, match="code 8"):
        limiterfit.fit_shunt({12: known[12]})
    with pytest.raises(limiterfit.FitError, match="code 8"):
        limiterfit.fit_shunt({8: known[8]})


def test_curve_must_span_the_limit_current():
    vrec, ishunt = curves()[8]
    below = ishunt < 90e-6
    with pytest.raises(limiterfit.FitError, match="span"):
        limiterfit.fit_shunt({8: (vrec[below], ishunt[below]), 12: curves()[12]})


def test_non_finite_point():
    vrec, ishunt = curves()[8]
    vrec = vrec.copy()
    vrec[3] = np.nan
    with pytest.raises(limiterfit.FitError, match="non-finite"):
        limiterfit.fit_shunt({8: (vrec, ishunt), 12: curves()[12]})


# ============================================================================
# Supply current
# ============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_supply_known(order):
    points = [(1.5, 80e-9), (1.9, 80e-9 * (1.9 / 1.5) ** 3.2)]
    supply = limiterfit.fit_supply(dict(points[::order]))

    assert supply["iq"] == pytest.approx(80e-9, rel=1e-9)
    assert supply["iq_exponent"] == pytest.approx(3.2, rel=1e-9)


def test_supply_referred_to_1v5():
    supply = limiterfit.fit_supply({1.6: 100e-9, 2.0: 200e-9})

    assert supply["iq_exponent"] == pytest.approx(np.log(2) / np.log(2.0 / 1.6))
    assert supply["iq"] == pytest.approx(100e-9 * (1.5 / 1.6) ** supply["iq_exponent"])


@pytest.mark.parametrize("points", [
    {1.5: 80e-9},
    {1.5: 80e-9, 1.9: -1e-9},
    {1.5: 0.0, 1.9: 1e-7},
    {1.5: 80e-9, 1.9: float("nan")},
    {1.5: 80e-9, 1.52: 90e-9},
])
def test_supply_bad(points):
    with pytest.raises(limiterfit.FitError):
        limiterfit.fit_supply(points)


# ============================================================================
# Compiled model
# ============================================================================

def test_compiled_model_follows_the_equations(tmp_path):
    """The Verilog-A module and limiterfit compute the same currents."""
    assert OSDI.is_file(), f"{OSDI} is missing; make all compiles it"
    parameters = limiterfit.LimiterParameters(iq=80e-9, iq_exponent=3.0, **KNOWN)
    voltages = [1.5, 1.95, 2.04, 2.08, 2.1]

    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "model.sp").write_text(f"""* compiled limiter model at code 12
.control
pre_osdi {OSDI}
.endc
{parameters.model_card()}
Vrec   vrec   0      dc 2
Vclamp vrec   vclamp 0
Vhigh  high   0      dc 2
nlim   vrec vclamp 0 0 0 high high limiter
.control
foreach volts {" ".join(str(volts) for volts in voltages)}
  alter vrec dc = $volts
  alter vhigh dc = $volts
  op
  echo "point $volts $&i(vclamp) $&i(vrec)"
end
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    lines = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("point ")]
    assert result.returncode == 0 and len(lines) == len(voltages), result.stdout + result.stderr

    for volts, (_, shunt, total) in zip(voltages, lines):
        expected_shunt = float(limiterfit.shunt_current(volts, 12, parameters))
        expected_supply = float(limiterfit.supply_current(volts, parameters))
        assert float(shunt) == pytest.approx(expected_shunt, rel=1e-6, abs=1e-15)
        assert -float(total) == pytest.approx(expected_shunt + expected_supply, rel=1e-6)
