import math
import re


def read_raw(text):
    """{vector name: [values]} of the first plot in an ASCII raw file."""
    header, _, body = text.partition("Values:")
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", header)
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.partition("\nVariables:")[2])
    if not points or not names or not body.strip():
        raise ValueError("not an ASCII raw file with variables and values")
    count = int(points[1])
    numbers = [float(word.split(",")[0]) for word in body.split() if not re.fullmatch(r"\d+", word)]
    if len(numbers) != count * len(names):
        raise ValueError(f"expected {count * len(names)} values, found {len(numbers)}")
    return {name: numbers[index::len(names)] for index, name in enumerate(names)}


def integrate(frequency, density):
    """RMS of a spectral density in units per root hertz, by the trapezoid rule on the power."""
    total = 0.0
    for k in range(1, len(frequency)):
        total += (density[k] ** 2 + density[k - 1] ** 2) / 2 * (frequency[k] - frequency[k - 1])
    return math.sqrt(total)


def shares(vectors):
    """{device: RMS output noise}, largest first, from the densities onoise.<type>.<path>.<model> and onoise_<resistor>."""
    frequency = vectors.get("frequency")
    if not frequency:
        raise ValueError("the raw file has no frequency vector")
    found = {}
    for name, density in vectors.items():
        if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total"):
            if not re.search(r"_(thermal|1overf)$", name):
                found[name.removeprefix("onoise_")] = integrate(frequency, density)
            continue
        parts = name.split(".")
        if parts[0] != "onoise" or len(parts) < 3:
            continue
        source = parts[-1]
        if re.fullmatch(r"1overf|id|igs|igd|igb|rb\w*|rd|rs|rg", source):
            continue
        path = parts[2:-1] if parts[1] == "m" and re.match(r"m?sky130_fd_pr__", source) else parts[2:]
        found[".".join(path)] = integrate(frequency, density)
    return dict(sorted(found.items(), key=lambda item: -item[1]))
