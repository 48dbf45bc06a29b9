# deliberate test bug: raises every delay of the first table in a committed
# Liberty by 10 %, as a view left over from an older characterisation would
import re
import sys

path = sys.argv[1]
with open(path) as handle:
    text = handle.read()
start = text.index("cell_rise (")
end = text.index("}", start)


def scaled(match):
    return "%.6g" % (float(match.group(0)) * 1.1)


table = text[start:end]
values = table.index("values")
table = table[:values] + re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", scaled, table[values:])
with open(path, "w") as handle:
    handle.write(text[:start] + table + text[end:])
