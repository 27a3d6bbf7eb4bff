STOP_NS = 0.002         # searches end once the bracket is this narrow
ROUNDS = 40


class SearchError(Exception):
    pass


def grid_search(keys, evaluate, bracket, span, stop=STOP_NS, rounds=ROUNDS, guess=None, known=None):
    """Least passing value of each key, where a key passes at every value above its threshold.

    A key is (name, i, j). Keys are solved in waves of rising i + j. The first wave brackets
    its threshold with its bracket (one pair, or a dict of pairs by name); a later key starts
    from an already solved neighbour at plus and minus span, and the bracket widens until it
    holds. evaluate takes a list of (key, value) trials and returns one bool for each, passed
    or not, and is called once a round with every open trial. The passing end of each
    bracket is returned.

    guess(key, result) may give the first bracket of a key from the keys solved so far, as a
    centre and a span either side, or None; it goes before the neighbour. known maps a key
    to trials already judged, {value: passed}. Its bracket then starts no wider than their
    greatest failing and least passing value, and widens no further."""
    brackets = bracket if isinstance(bracket, dict) else {key[0]: bracket for key in keys}
    for name, (low, high) in brackets.items():
        if not low < high:
            raise SearchError(f"empty bracket {low, high} for {name}")
    missing = {key[0] for key in keys} - set(brackets)
    if missing:
        raise SearchError(f"no bracket for {sorted(missing)}")
    result = {}
    for wave in sorted({key[1] + key[2] for key in keys}):
        members = [key for key in keys if key[1] + key[2] == wave]
        state, ends, spans = {}, {}, {}
        for key in members:
            ends[key] = _known_ends(key, (known or {}).get(key, {}))
            centre, spans[key] = _first(key, result, guess, span)
            state[key] = _start(key, brackets[key[0]], centre, spans[key], ends[key])
        for _ in range(rounds):
            trials = []
            for key in members:
                low, high, low_known, high_known, _ = state[key]
                if not low_known:
                    trials.append((key, low))
                if not high_known:
                    trials.append((key, high))
                if low_known and high_known and high - low > stop:
                    trials.append((key, (low + high) / 2))
            if not trials:
                break
            passed = evaluate(trials)
            if len(passed) != len(trials):
                raise SearchError(f"{len(trials)} trials gave {len(passed)} results")
            outcome = {key: {} for key in members}
            for (key, value), ok in zip(trials, passed):
                outcome[key][value] = bool(ok)
            for key in members:
                if outcome[key]:
                    _update(state[key], outcome[key], spans[key], key, brackets[key[0]], ends[key])
        else:
            open_keys = [key for key in members if not _closed(state[key], stop)]
            raise SearchError(f"{len(open_keys)} searches still open after {rounds} rounds: {open_keys[:3]}")
        for key in members:
            result[key] = state[key][1]
    return result


def plane_guess(key, result):
    """Guess from the three solved keys below and to the left, as if the threshold were a sum of
    one term in i and one in j; None at the edge of the grid."""
    name, i, j = key
    corner = [(name, i - 1, j), (name, i, j - 1), (name, i - 1, j - 1)]
    if not all(candidate in result for candidate in corner):
        return None
    return result[corner[0]] + result[corner[1]] - result[corner[2]]


def _first(key, result, guess, span):
    """Centre and span of the first bracket; no centre for a cold start."""
    first = guess(key, result) if guess else None
    if first is not None:
        return first
    neighbour = _neighbour(key, result)
    return (result[neighbour] if neighbour else None), span


def _neighbour(key, result):
    name, i, j = key
    for candidate in ((name, i - 1, j), (name, i, j - 1)):
        if candidate in result:
            return candidate
    return None


def _known_ends(key, trials):
    """Greatest failing and least passing value already judged, None where there is none."""
    failed = [value for value, ok in trials.items() if not ok]
    passed = [value for value, ok in trials.items() if ok]
    floor = max(failed) if failed else None
    ceiling = min(passed) if passed else None
    if failed and passed and floor >= ceiling:
        raise SearchError(f"{key} passed at {ceiling} and failed at {floor}")
    return floor, ceiling


def _start(key, limits, centre, span, ends):
    """First bracket [low, high, low_known, high_known, widened] of a key."""
    low_limit, high_limit = limits
    floor, ceiling = ends
    if centre is None:
        low, high = low_limit, high_limit
    else:
        low, high = max(low_limit, centre - span), min(high_limit, centre + span)

    # A guess that lies wholly beyond a judged value is moved next to it
    width = high - low
    if floor is not None and high <= floor:
        low, high = floor, min(high_limit, floor + width)
    if ceiling is not None and low >= ceiling:
        low, high = max(low_limit, ceiling - width), ceiling
    low_known = floor is not None and low <= floor
    high_known = ceiling is not None and high >= ceiling
    if low_known:
        low = floor
    if high_known:
        high = ceiling
    if not low < high:
        raise SearchError(f"{key} has no room between {low} and {high} within its limits {limits}")
    return [low, high, low_known, high_known, 0]


def _closed(entry, stop):
    low, high, low_known, high_known, _ = entry
    return low_known and high_known and high - low <= stop


def _update(entry, outcome, span, key, limits, ends=(None, None)):
    low, high, low_known, high_known, widened = entry
    floor, ceiling = ends
    if not (low_known and high_known):
        low_ok, high_ok = outcome.get(low), outcome.get(high)
        if low_ok and high_ok is False:
            raise SearchError(f"{key} passes at {low} and fails at {high}")
        widen = span * 2 ** (widened + 1)
        if low_ok:
            if low <= limits[0]:
                raise SearchError(f"{key} passes at the lower limit {limits[0]}")
            below = max(limits[0], low - widen)
            if floor is not None and below <= floor:
                entry[:] = [floor, low, True, True, widened + 1]
            else:
                entry[:] = [below, low, False, True, widened + 1]
        elif high_ok is False:
            if high >= limits[1]:
                raise SearchError(f"{key} fails at the upper limit {limits[1]}")
            above = min(limits[1], high + widen)
            if ceiling is not None and above >= ceiling:
                entry[:] = [high, ceiling, True, True, widened + 1]
            else:
                entry[:] = [high, above, True, False, widened + 1]
        else:
            entry[2] = low_known or low_ok is False
            entry[3] = high_known or bool(high_ok)
        return
    (value, ok), = outcome.items()
    if ok:
        entry[1] = value
    else:
        entry[0] = value
