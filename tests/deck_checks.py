"""Deck checks shared by the bench tests"""


def check_operating_point(text):
    """The deck shunts with 10 Gohm and switches off the transient fallback before its first analysis."""
    lines = [line.strip() for line in text.splitlines()]
    control = lines.index(".control")
    shunts = [index for index, line in enumerate(lines) if "rshunt" in line and not line.startswith("*")]
    assert [lines[index] for index in shunts] == [".options rshunt=1e10"]
    assert shunts[0] < control
    analyses = [index for index, line in enumerate(lines[control:], control)
                if line.split()[:1] in (["op"], ["tran"], ["ac"], ["run"])]
    assert analyses, "no analysis in the control block"
    assert lines.count("optran 1 1 1 0 100n 0") == 1
    assert control < lines.index("optran 1 1 1 0 100n 0") < analyses[0]
