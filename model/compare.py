def centre_error_pct(model, transistors):
    """Magnitude of the model's error against the transistors, in % of the transistors' figure."""
    if not transistors > 0 or not model > 0:
        raise ValueError(f"centres must be positive, got {model} and {transistors}")
    return 100 * abs(model - transistors) / transistors


def largest_error_pct(model, transistors):
    """The largest of centre_error_pct over pairs of figures, with the pair's index."""
    if len(model) != len(transistors) or not model:
        raise ValueError("needs equal, non-empty lists")
    errors = [centre_error_pct(m, t) for m, t in zip(model, transistors)]
    index = max(range(len(errors)), key=errors.__getitem__)
    return errors[index], index
