# ----------------------------------------------------------------------------
# conditions.py  Corner header at another supply and temperature
# ----------------------------------------------------------------------------
import re

# supply and temperature extremes of the operating range, V and degrees C
SUPPLIES     = (0.665, 0.735)
TEMPERATURES = (-40.0, 105.0)
EXTREMES     = tuple((vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES)


class ConditionError(Exception):
    pass


def extreme_name(vdd, temp):
    return f"v{vdd * 1000:.0f}_t{temp:+.0f}".replace("+", "p").replace("-", "m")


def header_at(text, vdd, temp):
    """The corner header with its supply and temperature replaced; process and passive scales stay."""
    lines = text.split("\n")
    temps = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.I)]
    supplies = [index for index, line in enumerate(lines) if re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    if len(temps) != 1 or len(supplies) != 1:
        raise ConditionError(f"header needs one .temp and one .param vdd line, has {len(temps)} and {len(supplies)}")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines)
