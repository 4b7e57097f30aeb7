from kawcap import fields

# The last code is the highest the start-up search may set
CODES = (0, 32, 63)


class CodeError(ValueError):
    pass


def value(predicted, key):
    try:
        return fields.number(predicted, key, what="prediction")
    except fields.FieldError as error:
        raise CodeError(str(error)) from None


def at_code(predicted, figure, code):
    """The predicted figure at code, interpolated between the two codes of CODES either side."""
    if code in CODES:
        return value(predicted, f"{figure}{code}")

    # Tail current grows about linearly with the code, so interpolate between the predicted codes
    for low, high in zip(CODES, CODES[1:]):
        if low <= code <= high:
            low_value, high_value = value(predicted, f"{figure}{low}"), value(predicted, f"{figure}{high}")
            return low_value + (high_value - low_value) * (code - low) / (high - low)
    raise CodeError(f"start-up code {code} outside {CODES[0]} to {CODES[-1]}")
