from dataclasses import dataclass

from model.loop import prbs7_sequence

WORD_BITS = 16
PRBS = "prbs"
ZEROS = 0x0000
ONES = 0xFFFF


def prbs7_words():
    """PRBS7 as 16-bit core words, bit 0 first, one period of 127 words."""
    bits = prbs7_sequence(127) * WORD_BITS
    return [sum(bit << n for n, bit in enumerate(bits[WORD_BITS * k:WORD_BITS * k + WORD_BITS])) for k in range(127)]


PRBS7_WORDS = prbs7_words()

# Core data in READY: PRBS7 between idle runs of 1, 16 and 128 words of each
# polarity. The single idle words near the start give every lane's alignment a
# feature that PRBS7 alone lacks, because a stream one bit late is PRBS7 again.
READY_RUNS = ((PRBS, 64), (ZEROS, 1), (PRBS, 32), (ONES, 1), (PRBS, 32), (ZEROS, 16), (PRBS, 32), (ONES, 16),
              (PRBS, 48), (ZEROS, 128), (PRBS, 64), (ONES, 128), (PRBS, 64))
READY_WORDS = sum(count for _, count in READY_RUNS)


class Traffic:
    """Core words for one lane from a list of runs, each PRBS7 or one constant word, taken in turn and
    started over after the last. A run of None words never ends. PRBS7 runs carry on where the last left off."""

    def __init__(self, runs):
        if not runs:
            raise ValueError("traffic: no runs")
        for word, count in runs:
            if word != PRBS and (not isinstance(word, int) or not 0 <= word <= ONES):
                raise ValueError(f"traffic: {word!r} is neither PRBS7 nor a 16-bit word")
            if count is not None and count < 1:
                raise ValueError(f"traffic: a run of {count} words")
        self.runs = tuple(runs)
        self.run = 0
        self.left = self.runs[0][1]
        self.prbs = 0

    def word(self):
        while self.left == 0:
            self.run = (self.run + 1) % len(self.runs)
            self.left = self.runs[self.run][1]
        pattern = self.runs[self.run][0]
        if self.left is not None:
            self.left -= 1
        if pattern != PRBS:
            return pattern
        self.prbs += 1
        return PRBS7_WORDS[(self.prbs - 1) % len(PRBS7_WORDS)]


def prbs_traffic():
    return Traffic(((PRBS, None),))


def ready_traffic():
    return Traffic(READY_RUNS)


# DELIVERED AGAINST SENT

class AlignmentError(ValueError):
    pass


def fitting_lags(sent, delivered, first, count, max_lag):
    """Every whole-word lag up to max_lag at which delivered[j + lag] equals sent[j] for the count
    sent words from first on. Raises AlignmentError when the lists do not hold those words."""
    if first < 0 or count < 1:
        raise AlignmentError(f"no words to align ({count} from {first})")
    if first + count > len(sent) or first + count + max_lag > len(delivered):
        raise AlignmentError(f"{len(sent)} sent and {len(delivered)} delivered words cannot cover {count} words "
                             f"from {first} at lags up to {max_lag}")
    return [lag for lag in range(max_lag + 1)
            if all(delivered[j + lag] == sent[j] for j in range(first, first + count))]


def word_lag(sent, delivered, first, count, max_lag):
    """The one whole-word lag at which delivered[j + lag] equals sent[j] for every sent word j
    from first on, count words. Raises AlignmentError when no lag fits or more than one does."""
    fits = fitting_lags(sent, delivered, first, count, max_lag)
    if not fits:
        raise AlignmentError(f"the {count} delivered words from sent word {first} match the sent ones at no lag "
                             f"up to {max_lag}")
    if len(fits) > 1:
        raise AlignmentError(f"the delivered words match at lags {fits}, so the alignment is unknown")
    return fits[0]


def final_lag(sent, delivered, count, max_lag, first):
    """The whole-word lag of the last count sent words that the delivered ones cover. A window that
    fits several lags (a long constant run) moves back half a window at a time, but not before
    sent word first. Raises AlignmentError when the last window fits no lag or none fits just one."""
    start = min(len(sent), len(delivered) - max_lag) - count
    while start >= first:
        fits = fitting_lags(sent, delivered, start, count, max_lag)
        if not fits:
            raise AlignmentError(f"the {count} delivered words from sent word {start} match the sent ones at no "
                                 f"lag up to {max_lag}")
        if len(fits) == 1:
            return fits[0]
        start -= count // 2
    raise AlignmentError(f"no window of {count} words from sent word {first} on fits a single lag")


@dataclass
class Delivery:
    words: int = 0          # compared
    shifted: int = 0        # differ from the sent word, but equal the sent bits some offset away
    wrong: int = 0          # equal the sent bits at no offset up to a word either way
    first_shifted: int = None   # sent word index of the first shifted word
    first_offset: int = None    # its bit offset, positive when the delivered bits are sent later ones
    first_wrong: int = None     # sent word index of the first wrong word


# nearest offsets first, so a word that fits two offsets takes the smaller
OFFSETS = [sign * size for size in range(1, WORD_BITS + 1) for sign in (1, -1)]


def word_offset(sent, j, word):
    """Bit offset at which word equals the sent bit stream around sent word j: 0, the nearest other
    offset up to a word either way, or None."""
    if word == sent[j]:
        return 0
    if j < 1 or j + 1 >= len(sent):
        return None
    window = sent[j - 1] | sent[j] << WORD_BITS | sent[j + 1] << 2 * WORD_BITS
    for offset in OFFSETS:
        if window >> (WORD_BITS + offset) & ONES == word:
            return offset
    return None


def compare(sent, delivered, lag, first, last):
    """Delivered words against the sent ones at a known whole-word lag, sent words first..last-1."""
    if first < 1 or last < first or last + 1 > len(sent) or last - 1 + lag >= len(delivered):
        raise ValueError(f"sent words {first}..{last - 1} at lag {lag} are not all held "
                         f"({len(sent)} sent, {len(delivered)} delivered)")
    result = Delivery()
    for j in range(first, last):
        offset = word_offset(sent, j, delivered[j + lag])
        result.words += 1
        if offset is None:
            result.wrong += 1
            if result.first_wrong is None:
                result.first_wrong = j
        elif offset:
            result.shifted += 1
            if result.first_shifted is None:
                result.first_shifted, result.first_offset = j, offset
    return result
