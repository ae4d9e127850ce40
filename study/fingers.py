import math


def fingers(total, max_finger, min_finger, target, count=None, least=0.0):
    """Drawn total width and finger count: the fewest legal fingers, or more to come near target (0 for none).

    An output device may ask for its count instead: one or two fingers, or the fewest that the row allows
    where that is more, each finger at least `least` wide. Any other count raises ValueError.
    """
    fewest = max(1, math.ceil(total / max_finger - 1e-9))
    if count is not None:
        most = max(fewest, 2)
        if not fewest <= count <= most:
            allowed = f"{fewest}" if fewest == most else f"{fewest} or {most}"
            raise ValueError(f"{total:.2f} um is drawn in {allowed} fingers, not {count}")
        finger = round(total / count, 2)
        if finger < least - 1e-9:
            raise ValueError(f"{count} fingers of {finger:.2f} um hold fewer than two contacts ({least:.2f} um)")
        return round(finger * count, 2), count
    count = fewest
    if target:
        count = max(count, round(total / target))
    finger = max(min_finger, round(total / count, 2))
    return round(finger * count, 2), count
