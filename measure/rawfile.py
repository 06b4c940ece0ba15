import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return a dict of lower-case vector name to numpy array."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty raw file")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: no data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    points = int(header.get("no. points", "-1"))
    if points <= 0 or not names:
        raise RawError(f"{path}: no points")

    if binary:
        values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=position)
        if values.size != points * len(names):
            raise RawError(f"{path}: truncated binary data")
        table = values.reshape(points, len(names))
    else:
        tokens = data[position:].decode("latin-1").split()
        numbers = []
        for token in tokens:
            try:
                numbers.append(float(token))
            except ValueError:
                continue
        # ASCII rows start with a point index that is not a variable
        per_row = len(names) + 1
        if len(numbers) < points * per_row:
            raise RawError(f"{path}: truncated ASCII data")
        table = np.array(numbers[: points * per_row]).reshape(points, per_row)[:, 1:]

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def read_wrdata(path):
    """Read ngspice wrdata output written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise RawError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise RawError(f"{path}: unparsed row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RawError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index] for index, name in enumerate(names)}
