"""Figures that a post script printed."""


def figures(output):
    """Every "name = number" line of the output, as a dict."""
    values = {}
    for text in output.splitlines():
        if " = " in text:
            name, value = text.split(" = ")
            values[name] = float(value)
    return values
