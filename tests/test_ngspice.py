"""Corner header tests"""

import pytest

from sim import ngspice


def included(header, folder):
    return [line.rsplit("/", 1)[1] for line in header.splitlines()
            if line.startswith(".include") and f"/{folder}/" in line]


def test_locked_corners_keep_their_passives():
    for corner, rescap, resistor in (("tt", "res_typical__cap_typical", "nom"),
                                     ("ss", "res_high__cap_high", "high"),
                                     ("ff", "res_low__cap_low", "low")):
        header = ngspice.corner_header(corner)
        print(f"{corner}: {included(header, 'rescap')}")
        assert included(header, "rescap") == [f"{rescap}.spice", f"{rescap}__lin.spice"]
        assert f"parameters_res_{resistor}.spice" in included(header, "continuous")
        assert f"parameters_cap_{resistor}.spice" in included(header, "continuous")


def test_crossing_takes_the_named_passives_and_keeps_supply_and_temperature():
    header = ngspice.corner_header("ss_res_low__cap_low")
    print(header)
    assert included(header, "rescap") == ["res_low__cap_low.spice", "res_low__cap_low__lin.spice"]
    continuous = included(header, "continuous")
    assert "parameters_fet_ss.spice" in continuous
    assert "parameters_res_low.spice" in continuous
    assert "parameters_cap_low.spice" in continuous
    assert "parameters_res_high.spice" not in continuous
    assert ".temp 125" in header.splitlines()
    assert ".param vdd=1.71" in header.splitlines()


def test_resistor_and_capacitor_read_apart():
    continuous = included(ngspice.corner_header("tt_res_high__cap_low"), "continuous")
    assert "parameters_res_high.spice" in continuous
    assert "parameters_cap_low.spice" in continuous
    continuous = included(ngspice.corner_header("ff_res_low__cap_high"), "continuous")
    assert "parameters_res_low.spice" in continuous
    assert "parameters_cap_high.spice" in continuous


def test_supply_and_temperature_override():
    lines = ngspice.corner_header("ff", vdd=1.71, temp=125).splitlines()
    assert ".temp 125" in lines and ".param vdd=1.71" in lines


@pytest.mark.parametrize("corner", ["", "sf", "xx_res_low__cap_low", "ss_res_low", "ss_res_lowest__cap_low", "ss_"])
def test_unknown_corner_fails(corner):
    with pytest.raises(KeyError):
        ngspice.corner_header(corner)


PAUSED_LOG = """Initial Transient Solution
1 : condition met: stop  when time > 2e-08
doAnalyses: pause requested
tran simulation interrupted
2 : condition met: stop  when time > 5e-08
doAnalyses: pause requested
simulation interrupted
end_s = 8e-08
"""


def test_a_clean_log_passes():
    assert ngspice.log_failure("Initial Transient Solution\nend_s = 8e-08\n") is None


def test_an_interruption_fails_unless_the_deck_paused_itself():
    assert ngspice.log_failure(PAUSED_LOG, pauses=True) is None
    assert ngspice.log_failure(PAUSED_LOG) == "tran simulation interrupted"


def test_an_interruption_without_its_own_stop_fails():
    log = PAUSED_LOG + "simulation interrupted\n"
    assert ngspice.log_failure(log, pauses=True) == "simulation interrupted"


@pytest.mark.parametrize("line", ["Error: no such vector fb", "ERROR: singular matrix",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-08"])
def test_an_error_fails_with_or_without_pauses(line):
    log = PAUSED_LOG + line + "\n"
    assert ngspice.log_failure(log) is not None
    assert ngspice.log_failure(log, pauses=True) == line


def test_solver_klu_for_transients_only():
    transient = "title\nv1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n"
    assert ngspice.solver(transient).splitlines()[:2] == ["title", ".options klu"]
    noise_card = "title\nv1 a 0 1\n.noise v(a) v1 dec 10 1k 1g\n.end\n"
    assert ngspice.solver(noise_card) == noise_card
    noise_command = "title\n.control\n  noise v(out) vin dec 10 1k 1g\n.endc\n.end\n"
    assert ngspice.solver(noise_command) == noise_command
    chosen = "title\n.options klu\n.end\n"
    assert ngspice.solver(chosen) == chosen
