"""Device facts tests"""

from concurrent.futures import ThreadPoolExecutor

import pytest

from kosmorad import devices, kit
from kosmorad.devices import NFET, PFET
from kosmorad.kit import SimulationError

SECTIONS = ("sf", "tt", "fs")

# Idsat in uA at W 1 um, L 0.5 um, 3.3 V and 27 C, measured on this kit
MEASURED_UA = {
    NFET: {"sf": 370, "tt": 346, "fs": 323},
    PFET: {"sf": 146, "tt": 158, "fs": 172},
}


@pytest.fixture(scope="module")
def idsat():
    """Run one deck per kit section, holding both devices, in parallel"""
    with ThreadPoolExecutor(max_workers=len(SECTIONS)) as pool:
        tables = pool.map(devices.idsat_table_ua, SECTIONS)
        return dict(zip(SECTIONS, tables))


def test_model_library_is_in_the_kit():
    library = kit.model_library()
    assert library.parts[-4:] == ("sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert library.is_file()


def test_on_grid():
    assert devices.on_grid(0.42)
    assert devices.on_grid(0.5)
    assert not devices.on_grid(0.4225)


def test_nfet_skew_follows_measurement(idsat):
    assert idsat["sf"][NFET] > idsat["tt"][NFET] > idsat["fs"][NFET]


def test_pfet_skew_follows_measurement(idsat):
    assert idsat["fs"][PFET] > idsat["tt"][PFET] > idsat["sf"][PFET]


@pytest.mark.parametrize("device", (NFET, PFET))
@pytest.mark.parametrize("section", SECTIONS)
def test_idsat_within_five_percent(idsat, device, section):
    assert idsat[section][device] == pytest.approx(MEASURED_UA[device][section], rel=0.05)


def test_sections_are_read_from_the_library():
    assert set(SECTIONS) <= set(kit.sections())


def test_unknown_section_is_refused():
    with pytest.raises(ValueError, match="xx"):
        devices.idsat_ua(NFET, "xx")


def test_silent_run_raises(monkeypatch):
    monkeypatch.setattr(kit, "NGSPICE", "true")
    with pytest.raises(SimulationError, match="no idsat0"):
        devices.idsat_ua(NFET, "tt")


def test_failed_run_raises(monkeypatch):
    monkeypatch.setattr(kit, "NGSPICE", "false")
    with pytest.raises(SimulationError, match="exited"):
        devices.idsat_ua(PFET, "tt")


def test_missing_simulator_raises(monkeypatch):
    monkeypatch.setattr(kit, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(SimulationError, match="did not run"):
        devices.idsat_ua(PFET, "tt")


def test_unknown_device_is_refused():
    with pytest.raises(ValueError):
        devices.idsat_ua(devices.MIM, "tt")


@pytest.mark.parametrize("w_um, l_um, inside", [
    (2.30, 0.50, True), (2.295, 0.50, False), (3.70, 0.525, True), (3.705, 0.50, False), (3.04, 0.53, False),
    (0.72, 0.78, True), (0.715, 1.0, False), (1.36, 3.0, True), (1.365, 1.5, False), (1.0, 0.775, False),
    (3.20, 2.10, True), (3.205, 2.0, False), (2.0, 2.105, False), (0.43, 1.185, False),
])
def test_a_pfet_model_window_holds_both_ends(w_um, l_um, inside):
    assert (devices.model_window(PFET, w_um, l_um) is not None) is inside


def test_no_nfet_lies_in_a_model_window():
    assert devices.model_window(NFET, 3.04, 0.5) is None


def test_the_pfet_drive_jumps_inside_the_first_window_and_not_past_its_length():
    # hold the measured window with a second run of the kit at its worst section
    def per_um(w_um, l_um):
        return devices.idsat_ua(PFET, "ff", w_um, l_um, temp=-40) / w_um

    peak, flat = per_um(3.05, 0.5), per_um(4.1, 0.5)
    longer_peak, longer_flat = per_um(3.05, 0.53), per_um(4.1, 0.53)
    print(f"pfet drive per um at ff, -40 C: 3.05/0.5 {peak:.0f} uA, 4.1/0.5 {flat:.0f} uA, "
          f"3.05/0.53 {longer_peak:.0f} uA, 4.1/0.53 {longer_flat:.0f} uA")
    assert peak > 5 * flat
    assert longer_peak == pytest.approx(longer_flat, rel=0.03)
