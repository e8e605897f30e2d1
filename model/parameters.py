"""Parameters of the behavioural loop, each taken from a block bench at one corner."""

import math
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Parameters:
    # reference seen at the MDAC, differential (V)
    vref: float = 0.5

    # SHA hold gain, from the SHA's own bench
    sha_gain: float = 1.0

    # MDAC charge transfer, signed, from mdac_ratio: C_samp / C_fb and C_dac / C_fb
    charge_gain: float = 2.0
    reference_gain: float = 1.0

    # MDAC OTA DC gain (V/V) at differential output levels (V), and the amplifying loop's feedback factor
    ota_gain: tuple = ((0.0, math.inf),)
    feedback_factor: float = 0.35

    # settling in the amplifying phase: slew rate (V/s, differential) then one pole (s), over the
    # time that the SHA samples the residue (s)
    slew_rate: float = math.inf
    tau: float = 0.0
    amplify_time: float = 350e-9

    # comparator decision levels on x, ladder taps with each comparator's offset (V, differential)
    threshold_high: float = 0.125
    threshold_low: float = -0.125

    # residue at x = 0 and D = 0 in one pass (V, differential)
    offset: float = 0.0

    # rms noise referred to x: the first sample of the input, and every later pass (V)
    noise_sample: float = 0.0
    noise_pass: float = 0.0

    # differential output range of the MDAC OTA, where residues saturate (V)
    swing: float = 0.6

    # where each figure came from, for the bench's printout
    source: dict = field(default_factory=dict, compare=False)
