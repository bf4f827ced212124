import importlib.util
from pathlib import Path

import pytest

from ubslack import characterise, ngspice

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location('dfrtp_compare', ROOT / 'benches' / 'dfrtp_compare.py')
compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare)


# one point against the kit's own Liberty

@pytest.fixture(scope='module')
def measured(tmp_path_factory):
    corner = characterise.corners()[compare.CORNER]
    kit = compare.kit_figures(compare.kit_library(compare.kit_path(compare.KIT_LIBERTY)), corner)
    log = ngspice.run(compare.deck_text(corner, kit), tmp_path_factory.mktemp('dfrtp_compare'))
    return compare.simulated(log, corner['vdd']) | compare.setups(log, kit['degrade']), kit


def test_energy_of_d_against_the_kit_liberty(measured):
    # the energy that toggling D adds lies in D's and Q's pins and the load, which the schematic
    # netlist models as the kit's extraction does, so 15% tells a factor of 2 or a lost edge
    found, kit = measured
    simulated = found['ff_toggle_energy_fj'] - found['ff_idle_energy_fj']
    expected = kit['toggle_energy_fj'] - kit['idle_energy_fj']
    assert abs(simulated - expected) <= 0.15 * expected, f'{simulated:.1f} fJ against {expected:.1f} fJ'


@pytest.mark.parametrize('edge', ['rise', 'fall'])
def test_clock_to_q_against_the_kit_liberty(measured, edge):
    # the kit's netlist has no wiring or junctions, so it runs about 30% faster than its Liberty;
    # a factor of 2 either way falls outside 45%
    found, kit = measured
    simulated, expected = found[f'ff_{edge}_ps'], kit[f'{edge}_ps']
    assert 0.55 * expected <= simulated <= expected, f'{simulated:.1f} ps against {expected:.1f} ps'


# Setup is the difference between the delays of D and of CK into the master, and the wiring that the
# schematic lacks slows both, so the 30% by which the schematic runs fast largely cancels in it. The
# script on the schematic of commit 69d8f38 gave 0.92 of the Liberty value for D rising and 1.07 for
# D falling. 0.6 to 1.4 leaves a further 30% either way from that run and puts a factor of 2 outside.
SETUP_BAND = (0.6, 1.4)


def test_kit_setups_tell_a_swapped_edge():
    # a swapped D edge falls outside the band only while the kit's two setups differ by more than
    # its width; at the middle point they are 203 ps for D falling and 85 ps for D rising
    corner = characterise.corners()[compare.CORNER]
    kit = compare.kit_figures(compare.kit_library(compare.kit_path(compare.KIT_LIBERTY)), corner)
    assert kit['setup_fall_ps'] / kit['setup_rise_ps'] > SETUP_BAND[1] / SETUP_BAND[0]


@pytest.mark.parametrize('edge', ['rise', 'fall'])
def test_setup_against_the_kit_liberty(measured, edge):
    found, kit = measured
    simulated, expected = found[f'ff_setup_{edge}_ps'], kit[f'setup_{edge}_ps']
    low, high = SETUP_BAND
    assert low * expected <= simulated <= high * expected, f'{simulated:.1f} ps against {expected:.1f} ps'
