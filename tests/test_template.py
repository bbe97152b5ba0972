import pytest

from kawa.rules import Rules
from kawa.template import Template, TemplateError


def changed(rules, key, value):
    return Template(Rules({**rules.values, key: value}))


def test_kit_template(template):
    assert template.n_top == 1410
    assert template.max_width("n") == 930
    assert template.max_width("p") == 1240


# NMOS top against the NWell (NW_d) and against the poly contact row (Cnt_e), in um
@pytest.mark.parametrize("key, limit", [("NW_d", 0.34), ("Cnt_e", 0.19)])
def test_n_top_at_limit(rules, key, limit):
    assert changed(rules, key, limit).n_top == 1410


@pytest.mark.parametrize("key, value, message", [
    ("NW_d", 0.341, "closer than NW_d to the NWell"),
    ("NW_d", 0.6, "closer than NW_d to the NWell"),
    ("Cnt_e", 0.191, "closer than Cnt_e to the poly contacts"),
])
def test_n_top_past_limit_fails(rules, key, value, message):
    with pytest.raises(TemplateError, match=message):
        changed(rules, key, value).n_top


@pytest.mark.parametrize("kind, width", [("n", 930), ("p", 1240), ("n", 1), ("p", 1)])
def test_widths_accepted(template, kind, width):
    bottom, top = template.activ(kind, width)
    assert top - bottom == width


@pytest.mark.parametrize("kind, width", [("n", 931), ("n", 935), ("p", 1241), ("p", 1245)])
def test_too_wide_fails(template, kind, width):
    with pytest.raises(TemplateError, match=f"{kind}MOS width {width} nm is over"):
        template.activ(kind, width)


def test_too_wide_is_a_value_error(template):
    with pytest.raises(ValueError):
        template.activ("n", 931)
