import pytest

from model.bench import BenchError, printed_code


def test_bias_code_from_the_search_output():
    assert printed_code("Circuit: model bench\nbias_code = 11\nNo. of Data Rows : 1\n") == 11
    assert printed_code("bias_code = 0\n") == 0


@pytest.mark.parametrize("bad", ["", "bias_code = 7.5\n", "bias_code = 16\n", "bias_code = -1\n",
                                 "bias_code = 7\nbias_code = 8\n", "bias_code = seven\n"])
def test_bias_code_missing_or_garbled_fails(bad):
    with pytest.raises(BenchError):
        printed_code(bad)
