P_BITS = 22
FRACTION_BITS = 16
ONE_CODE = 1 << FRACTION_BITS
P_MODULUS = 1 << P_BITS
I_MAX = (1 << 23) - 1
I_MIN = -(1 << 23)
CODES = 64
QUADRANT = 16

WINDOW_WORDS = 64
TURN_WORDS = 16


def clamp_gains(kp, ki):
    """Gain shifts as the register block stores them: kp 4..12, ki 8..12, kp + ki <= 16.

    A sum above 16 takes ki down first (not below 8) and then kp."""
    kp = min(max(int(kp), 4), 12)
    ki = min(max(int(ki), 8), 12)
    if kp + ki > 16:
        ki = max(8, 16 - kp)
        kp = 16 - ki
    return kp, ki


def sat24(value):
    return min(max(value, I_MIN), I_MAX)


# LOOP FILTER

class LoopFilter:
    """The RTL loop filter one core word at a time.

    A word's proportional and integral steps are held for one word and applied
    at the next update, which is the RTL's step register. A word with no vote
    holds nothing, so it moves neither the phase nor the integral. load() and
    quarter_step() drop a held step."""

    def __init__(self, kp=4, ki=8, code=0):
        self.kp, self.ki = clamp_gains(kp, ki)
        self.load(code)

    @property
    def code(self):
        return self.phase >> FRACTION_BITS

    def load(self, code):
        if not 0 <= code < CODES:
            raise ValueError(f"loop: code {code} is outside 0..63")
        self.phase = int(code) << FRACTION_BITS
        self.integral = 0
        self.pending = None
        return self.code

    def update(self, late, early):
        vote = int(early) - int(late)
        if not -16 <= vote <= 16 or late < 0 or early < 0:
            raise ValueError(f"loop: {late} late and {early} early votes in one word")

        # held step first
        if self.pending is not None:
            proportional, integral = self.pending
            self.integral = sat24(self.integral + integral)
            delta = min(max(proportional + self.integral, -ONE_CODE), ONE_CODE)
            self.phase = (self.phase + delta) % P_MODULUS

        self.pending = None
        if late or early:
            self.pending = (vote * (1 << (16 - self.kp)), vote * (1 << (16 - self.kp - self.ki)))
        return self.code

    def quarter_step(self):
        self.integral = 0
        self.pending = None
        self.phase = (self.phase + ONE_CODE) % P_MODULUS
        return self.code


# MIRROR DETECTOR

def circular_distance(a, b, period=CODES):
    difference = (a - b) % period
    return min(difference, period - difference)


class MirrorDetector:
    """Decides at the end of each 64-word window whether ACQUIRE sits at the mirror phase."""

    def __init__(self, code):
        self.start(code)

    def start(self, code):
        self.start_code = code
        self.words = 0
        self.error_words = 0
        self.vote_words = 0
        self.distance = 0

    def observe(self, code, errors, votes):
        """One core word: code after the update, PRBS7 errors seen, late + early votes.
        Returns True when the window ends with a quarter turn due."""
        self.words += 1
        self.error_words += errors > 0
        self.vote_words += votes > 0
        self.distance = max(self.distance, circular_distance(code, self.start_code))
        if self.words < WINDOW_WORDS:
            return False
        turn = (self.error_words > 32 and self.distance <= 2) or self.vote_words == 0
        self.start(code)
        return turn


class AcquireLoop:
    """The loop filter with the mirror detector around it, as in ACQUIRE."""

    def __init__(self, kp=4, ki=8, code=0, mirror=True):
        self.filter = LoopFilter(kp, ki, code)
        self.mirror = MirrorDetector(code) if mirror else None
        self.turn_left = 0
        self.turns = 0

    @property
    def code(self):
        return self.filter.code

    def word(self, late, early, errors):
        if self.turn_left:
            code = self.filter.quarter_step()
            self.turn_left -= 1
            if not self.turn_left:
                self.mirror.start(code)
            return code
        code = self.filter.update(late, early)
        if self.mirror is not None and self.mirror.observe(code, errors, late + early):
            self.turn_left = TURN_WORDS
            self.turns += 1
        return code


# PHASE DETECTOR RULES

def single_edge(bit, edge, next_bit):
    """(late, early) of the single-edge detector for one edge sample."""
    late = int(not bit and edge and next_bit)
    early = int(bit and edge and not next_bit)
    return late, early


def alexander(bit, edge, next_bit):
    if bit == next_bit:
        return 0, 0
    late = int(edge == next_bit)
    return late, 1 - late


RULES = {"single_edge": single_edge, "alexander": alexander}


# PRBS7

class Prbs7:
    """x^7 + x^6 + 1 seeded all ones: s(n) = s(n-7) xor s(n-6), first bits s(0..6) = 1."""

    def __init__(self):
        self.history = [1] * 7
        self.index = 0

    def bit(self):
        if self.index < 7:
            value = self.history[self.index]
        else:
            value = self.history[-7] ^ self.history[-6]
            self.history = self.history[1:] + [value]
        self.index += 1
        return value

    def bits(self, count):
        return [self.bit() for _ in range(count)]


def prbs7_sequence(count):
    return Prbs7().bits(count)


class Prbs7Checker:
    """Predicts every bit from the seven received before it. The first seven bits only fill it."""

    def __init__(self):
        self.history = []

    def errors(self, bits):
        count = 0
        for bit in bits:
            if len(self.history) == 7:
                count += bit != (self.history[0] ^ self.history[1])
                self.history.pop(0)
            self.history.append(bit)
        return count


# INTERPOLATOR CODE LINES

def code_lines(code):
    """16 thermometer lines then sign0 and sign1, as code::lines of the lane bench."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..63")
    quadrant, step = divmod(code, QUADRANT)
    count = QUADRANT - step if quadrant % 2 else step
    therm = [int(line < count) for line in range(QUADRANT)]
    return therm + [int(quadrant in (1, 2)), int(quadrant >= 2)]
