import pytest

from benches import datasheet

SPEC = "tests/cases/datasheet/figures"


def test_figures_come_from_their_corner_with_their_format():
    text = "{{model.jitter_ps@tt:.2f}} ps at tt, {{model.jitter_ps@ss}} ps at ss, ring {{model.jitter_ring_ps@tt:.1f}} ({{run}})"
    assert datasheet.fill(text, SPEC, "run X") == "3.82 ps at tt, 3.59 ps at ss, ring 3.2 (run X)"


@pytest.mark.parametrize("text", ["{{model.jitter_ps@ff}}", "{{model.pm_deg@tt}}", "{{model.bw_mhz@tt}}",
                                  "{{model.band@tt}}", "{{model.lost@ss}}", "{{pump.spur_dbc@tt}}"])
def test_a_missing_twice_printed_or_garbled_figure_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(text, SPEC, "run X")


def test_text_without_figures_passes_unchanged():
    assert datasheet.fill("no figures {here}", SPEC, "run X") == "no figures {here}"


def test_rows_pick_their_least_or_greatest_value():
    text = "{{spec.bandwidth@tt|min}} to {{spec.bandwidth@tt|max:.1f}} MHz, {{spec.jitter@tt:.2f}} ps, {{spec.range_high_ss_cold@ss temp=-40}}"
    assert datasheet.fill(text, SPEC, "run X") == "9.8 to 10.2 MHz, 3.82 ps, 4.65"


@pytest.mark.parametrize("text", ["{{spec.bandwidth@tt}}", "{{spec.bandwidth@ss|min}}", "{{spec.broken@tt}}",
                                  "{{model.jitter_ps@tt|max}}"])
def test_a_row_with_many_values_needs_a_pick_and_a_garbled_one_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(text, SPEC, "run X")


def test_the_pick_does_not_follow_the_order_of_the_rows():
    # bandwidth lists its smaller value first, gain its larger
    assert datasheet.fill("{{spec.gain@tt|min}} {{spec.gain@tt|max}}", SPEC, "run X") == "7.25 12.5"
