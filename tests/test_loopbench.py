# ----------------------------------------------------------------------------
# test_loopbench.py  operating-point seeds of the loop bench
# ----------------------------------------------------------------------------

from rivclamp import loopbench


def test_nodeset_lines():
    lines = loopbench.nodeset_lines({"xcore.vref": 0.77371, "vrec": 2.02356}).splitlines()

    # sorted by node, one line each
    assert lines == [".nodeset v(vrec)=2.02356", ".nodeset v(xcore.vref)=0.77371"]
