"""Trim yield predicted from the blocks' characterised mismatch"""

import math
from dataclasses import dataclass

import numpy as np

from trim.procedure import LOW_MAX_HZ, LOW_MIN_HZ, Tone, TrimError, search

from .blocks import BIT_CODES, FULL_SCALE, need, pr_unit, references, run_deck, stage1_params
from .channel import ChannelModel, Mismatch

REPLICA_CODES = [64, 128]


@dataclass
class Spread:
    """Standard deviations of the mismatch terms, from seeded block runs."""
    dac_gain: float          # ln of the full-scale replica current, common to every bit
    dac_bits: np.ndarray     # ln of each bit's current less the common term
    replica_vsg_v: float     # replica VSG at a given current
    unit_ln_g: float         # ln of a PR unit's conductance at a given VSG
    vos1_v: float            # AMP1 input offset
    samples: int


def deviations(model, seeded_irep, seeded_vsg, vsg_at, seeded_unit_g_ps, seeded_vos1_mv):
    """One seed's mismatch terms against the nominal model."""
    nominal = model.f
    ratios = []
    for code in BIT_CODES:
        bit = seeded_irep[code] - seeded_irep[0]
        ratios.append(math.log(bit / (nominal.irep_pa[code] - nominal.irep_pa[0])))
    common = math.log((seeded_irep[FULL_SCALE] - seeded_irep[0]) / (nominal.irep_pa[FULL_SCALE] - nominal.irep_pa[0]))

    # replica: VSG at the seed's own current against the nominal curve
    replica = np.mean([seeded_vsg[code] - float(model.replica_curve(math.log(1e-12 * seeded_irep[code])))
                       for code in REPLICA_CODES])

    # unit: conductance at one VSG against the nominal unit
    unit = math.log(1e-12 * seeded_unit_g_ps / float(model.unit_conductance(vsg_at)))
    return common, np.array(ratios) - common, replica, unit, 1e-3 * (seeded_vos1_mv - nominal.vos1_mv)


def seed_deviations(model, header, netlist, folder, vsg_at, vpr_v):
    """One seed's references, PR unit and AMP1, against the nominal model."""
    nominal = model.f
    _, _, _, irep, vsg = references(header, netlist, folder)
    unit_vsg, unit_g = pr_unit(header, netlist, folder, nominal.vcm_v)
    unit_g_at = math.exp(np.interp(vsg_at, unit_vsg, np.log(unit_g)))
    stage1, _ = run_deck("stage1", header, netlist, folder, stage1_params(nominal, vpr_v))
    return deviations(model, irep, vsg, vsg_at, unit_g_at, need(stage1, "vos_mv", "stage1"))


def spread_of(rows):
    """Each term's sample standard deviation over the seeds."""
    common, bits, replica, unit, vos = zip(*rows)
    return Spread(dac_gain=float(np.std(common, ddof=1)), dac_bits=np.std(np.array(bits), axis=0, ddof=1),
                  replica_vsg_v=float(np.std(replica, ddof=1)), unit_ln_g=float(np.std(unit, ddof=1)),
                  vos1_v=float(np.std(vos, ddof=1)), samples=len(rows))


def draw(spread, rng):
    """One die's mismatch, each term normal with its characterised sigma."""
    bits = rng.normal(0.0, spread.dac_gain) + rng.normal(0.0, spread.dac_bits)
    return Mismatch(bit_ln_error=bits, replica_dvsg_v=rng.normal(0.0, spread.replica_vsg_v),
                    unit_ln_g=rng.normal(0.0, spread.unit_ln_g), vos1_v=rng.normal(0.0, spread.vos1_v))


def trim_die(figures, mismatch):
    """The production search on the model of one die; returns its code and corner."""
    die = ChannelModel(figures, mismatch)

    def measure(code, freq_hz):
        return Tone(freq_hz, float(abs(die.response(freq_hz, code))))
    result = search(measure, log=lambda line: None)
    return result.code, die.low_corner(result.code)


def predict_yield(figures, spread, dies, seed):
    """Share of drawn dies that the procedure trims into the window, with their codes."""
    rng = np.random.default_rng(seed)
    codes, corners = [], []
    for _ in range(dies):
        try:
            code, corner = trim_die(figures, draw(spread, rng))
        except TrimError:
            code, corner = -1, math.nan
        codes.append(code)
        corners.append(corner)
    corners = np.array(corners)
    hits = (corners >= LOW_MIN_HZ) & (corners <= LOW_MAX_HZ)
    return float(np.mean(hits)), np.array(codes), corners
