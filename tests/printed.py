"""Figures that a measurement printed, as the tests read them."""


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values
