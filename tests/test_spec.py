import pytest

from gleansize import spec

CASES = "tests/cases"


def test_embedded_specification_loads():
    loaded = spec.load("specs/beta_bias.toml")
    assert loaded["iref_ua"] == 1.0 and loaded["k_ratio"] == 8


@pytest.mark.parametrize("name, words", [
    ("spec_missing_key.toml", "missing key 'startup_held_min_ua'"),
    ("spec_unknown_key.toml", "unknown key 'trim_code'"),
    ("spec_garbled.toml", "not TOML"),
    ("spec_wrong_type.toml", "'iref_ua' must be float"),
    ("no_such_file.toml", "cannot read"),
])
def test_bad_specification_is_refused(name, words):
    with pytest.raises(spec.SpecError, match=words):
        spec.load(f"{CASES}/{name}")
