import pytest


@pytest.mark.parametrize("model, transistors", [(66.0, 63.5), (63.5, 66.0)])
def test_absolute_error(run_measure, model, transistors):
    result = run_measure("model_error.py", "--model-sfdr", model, "--transistor-sfdr", transistors,
                         directory=None)
    assert result.returncode == 0, result.stderr
    assert result.figures == {"model_sfdr_db": model, "transistor_sfdr_db": transistors,
                              "sfdr_error_db": 2.5}


@pytest.mark.parametrize("value", ["6x", "nan", ""])
def test_bad_number(run_measure, value):
    result = run_measure("model_error.py", "--model-sfdr", value, "--transistor-sfdr", 63,
                         directory=None)
    assert result.returncode != 0
    assert "--model-sfdr" in result.stderr
    assert result.figures == {}


def test_missing_option(run_measure):
    result = run_measure("model_error.py", "--model-sfdr", 63, directory=None)
    assert result.returncode != 0
    assert "--transistor-sfdr" in result.stderr
