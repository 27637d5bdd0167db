import pytest

from netlist_text import NetlistError, printed_bias_code


def test_bias_code_from_the_search_output():
    output = "Circuit: touchrx loops\nbias_code = 11\nNo. of Data Rows : 1\n"
    assert printed_bias_code(output) == 11
    assert printed_bias_code("bias_code = 0\n") == 0
    assert printed_bias_code("bias_code = 15\n") == 15


@pytest.mark.parametrize("bad", ["", "bias_code = \n", "bias_code = 7.5\n", "bias_code = 16\n", "bias_code = -1\n",
                                 "bias_code = 7\nbias_code = 8\n", "bias_code = seven\n"])
def test_bias_code_missing_or_garbled_fails(bad):
    with pytest.raises(NetlistError):
        printed_bias_code(bad)
