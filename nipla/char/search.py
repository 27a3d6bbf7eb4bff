STOP_NS = 0.002         # searches end once the bracket is this narrow
ROUNDS = 40


class SearchError(Exception):
    pass


def grid_search(keys, evaluate, bracket, span, stop=STOP_NS, rounds=ROUNDS, centres=None):
    """Least passing value of each key, where a key passes at every value above its threshold.

    A key is (name, i, j). Keys are solved in waves of rising i + j. The first wave brackets
    its threshold with its bracket (one pair, or a dict of pairs by name); a later key starts
    from an already solved neighbour at plus and minus span, and the bracket widens until it
    holds. evaluate takes a list of (key, value) trials and returns one bool for each, passed
    or not, and is called once a round with every open trial. The passing end of each
    bracket is returned. centres gives a first guess for keys that have no solved neighbour."""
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
        state = {}
        for key in members:
            low_limit, high_limit = brackets[key[0]]
            neighbour = _neighbour(key, result)
            if neighbour is None and key not in (centres or {}):
                state[key] = [low_limit, high_limit, False, False, 0]
            else:
                centre = result[neighbour] if neighbour else centres[key]
                state[key] = [max(low_limit, centre - span), min(high_limit, centre + span), False, False, 0]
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
                    _update(state[key], outcome[key], span, key, brackets[key[0]])
        else:
            open_keys = [key for key in members if not _closed(state[key], stop)]
            raise SearchError(f"{len(open_keys)} searches still open after {rounds} rounds: {open_keys[:3]}")
        for key in members:
            result[key] = state[key][1]
    return result


def _neighbour(key, result):
    name, i, j = key
    for candidate in ((name, i - 1, j), (name, i, j - 1)):
        if candidate in result:
            return candidate
    return None


def _closed(entry, stop):
    low, high, low_known, high_known, _ = entry
    return low_known and high_known and high - low <= stop


def _update(entry, outcome, span, key, limits):
    low, high, low_known, high_known, widened = entry
    if not (low_known and high_known):
        low_ok, high_ok = outcome.get(low), outcome.get(high)
        if low_ok and high_ok is False:
            raise SearchError(f"{key} passes at {low} and fails at {high}")
        widen = span * 2 ** (widened + 1)
        if low_ok:
            if low <= limits[0]:
                raise SearchError(f"{key} passes at the lower limit {limits[0]}")
            entry[:] = [max(limits[0], low - widen), low, False, True, widened + 1]
        elif high_ok is False:
            if high >= limits[1]:
                raise SearchError(f"{key} fails at the upper limit {limits[1]}")
            entry[:] = [high, min(limits[1], high + widen), True, False, widened + 1]
        else:
            entry[2] = low_known or low_ok is False
            entry[3] = high_known or bool(high_ok)
        return
    (value, ok), = outcome.items()
    if ok:
        entry[1] = value
    else:
        entry[0] = value
