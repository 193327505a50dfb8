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
