import numpy as np


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name; a real transient only."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            for entry in header[number + 1:]:
                words = entry.split()
                if len(words) < 3:
                    raise ValueError(f"{path}: unreadable variable line {entry!r}")
                names.append(words[1].lower())
            break
    if "complex" in fields.get("flags", ""):
        raise ValueError(f"{path}: complex data is not a transient")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks its counts") from None
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, {count} declared")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise ValueError(f"{path}: {body.size // max(count, 1)} points of {points}")
    table = body[:count * points].reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}
