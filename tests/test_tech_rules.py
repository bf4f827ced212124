import os
from pathlib import Path

import pytest

from ubslack.techrules import (
    Case, DECK, EXPECTED_MISSES, Region, TechRuleError, assign, check, read_report, verdict,
)

ROOT = Path(__file__).resolve().parents[1]
TECH = ROOT / 'tech' / 'sky130a_hd.py'
CASES = Path(__file__).parent / 'cases'
KIT_DECK = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / DECK


def test_technology_file_against_kit_deck(summary):
    text, failures = check(TECH)
    summary.append(('lclayout technology rules', text))
    assert not failures, '\n'.join(failures)
    assert (ROOT / 'build' / 'reports' / 'tech_rules.txt').read_text() == text


def test_wrong_kit_minimum_shows_at_value(tmp_path):
    _, failures = check(CASES / 'tech_wrong_kit.py', deck=KIT_DECK, build=tmp_path)
    assert failures == [
        'spacing li.3 metal1 to metal1: case at the file value 165 is flagged li.3',
        'notch li.3 metal1: case at the file value 165 is flagged li.3',
    ]


# garbled inputs

@pytest.mark.parametrize('name, message', [
    ('tech_below_kit.py', 'below the kit minimum'),
    ('tech_short_gate_extension.py', 'poly.8 .* below the kit minimum'),
    ('tech_unlabelled.py', 'has no rule label and is not in unused'),
    ('tech_unknown_rule.py', 'not in kit_minimum'),
    ('tech_no_gds.py', 'has no GDS layer in output_map'),
    ('tech_no_import.py', 'does not import'),
])
def test_garbled_technology_file(tmp_path, name, message):
    with pytest.raises(TechRuleError, match=message):
        check(CASES / name, deck=KIT_DECK, build=tmp_path)


def test_missing_deck(tmp_path):
    with pytest.raises(TechRuleError, match='deck not found'):
        check(TECH, deck='/opt/pdk/nokit/libs.tech/klayout/drc/nokit_mr.drc', build=tmp_path)


def test_missing_klayout(tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(TechRuleError, match='klayout not found'):
        check(TECH, deck=KIT_DECK, build=tmp_path)


@pytest.mark.parametrize('name, message', [
    ('truncated.lyrdb', 'not readable XML'),
    ('no_items.lyrdb', 'no items section'),
    ('no_coordinates.lyrdb', 'marker without a rule or coordinates'),
    ('absent.lyrdb', 'not readable XML'),
])
def test_unreadable_report(name, message):
    with pytest.raises(TechRuleError, match=message):
        read_report(CASES / name)


# verdicts at and just past each limit

def test_past_case_at_kit_minimum_must_be_flagged():
    case = Case('spacing', 'li.3', ('metal1', 'metal1'), 170, 170)
    assert verdict(case, set(), {'li.3'}) == ('clean', 'flagged li.3', [])
    assert verdict(case, set(), set())[2]
    assert verdict(case, set(), {'li.1'})[2]


def test_case_at_value_must_be_clean():
    case = Case('width', 'li.1', ('metal1',), 170, 170)
    at, _, failures = verdict(case, {'li.1'}, {'li.1'})
    assert at == 'flagged li.1'
    assert failures


def test_margin_needs_no_flag():
    case = Case('spacing', 'li.3', ('metal1', 'metal1'), 175, 170)
    assert verdict(case, set(), set()) == ('clean', 'margin 5, clean', [])


def test_value_below_kit_minimum():
    case = Case('spacing', 'li.3', ('metal1', 'metal1'), 165, 170)
    with pytest.raises(TechRuleError, match='below the kit minimum'):
        verdict(case, set(), {'li.3'})


def test_listed_miss_must_stay_unflagged():
    assert 'poly.4' in EXPECTED_MISSES
    case = Case('spacing', 'poly.4', ('poly', 'ndiffusion'), 75, 75)
    assert verdict(case, set(), set()) == ('clean', 'listed miss', [])
    assert verdict(case, set(), {'poly.4'})[2]


def test_listed_miss_with_margin():
    assert 'poly.8' in EXPECTED_MISSES
    case = Case('extension', 'poly.8', ('poly', 'ndiffusion'), 155, 130)
    assert verdict(case, set(), set()) == ('clean', 'margin 25, listed miss', [])
    assert verdict(case, set(), {'poly.8'})[2]


# marker assignment

def test_marker_goes_to_larger_overlap_in_either_order():
    left = Region((0, False), (0, 0, 1000, 1000))
    right = Region((0, True), (1000, 0, 2000, 1000))
    markers = [('li.3', (600, 100, 1100, 200)), ('m1.2', (900, 100, 1400, 200))]
    for regions in ([left, right], [right, left]):
        hits = assign(markers, regions)
        assert hits == {(0, False): {'li.3'}, (0, True): {'m1.2'}}


def test_marker_outside_every_case():
    with pytest.raises(TechRuleError, match='lies in no case'):
        assign([('li.3', (5000, 5000, 5100, 5100))], [Region((0, False), (0, 0, 1000, 1000))])
