"""Bitcell spread under mismatch"""

import re

import numpy as np
from scipy.stats import norm

from .boost import boost_level, fight_shift
from .spice import SimulationError, simulate, simulate_data
from .write import boosted_margin, flat_margin

SEED = 1
CELLS = 48
ARRAY_BITS = 256
OFFSET_STEP = 0.002
SPREAD_SIGMAS = 7.0
SPREAD_POINTS = 281
BOOSTED_POINTS = 6

# The bitline falls by 4 mV/ns, so each cell flips within a few mV of its static trip, and that lag
# is nearly the same for every cell and for the nominal one.
RAMP_SPAN = 0.6
RAMP_RATE = 4e6


def mismatch_header(corner):
    """Corner header with the kit's MOS mismatch sections and a fixed seed"""
    text = corner.header.read_text()

    # Switch the MOS libraries alone, because the bitcell holds nothing else.
    text, count = re.subn(r"^(\.lib\s+\S*cornerMOS[lh]v\.lib\s+mos_[a-z]{2})(_mismatch)?\s*$", r"\1_mismatch",
                          text, flags=re.M)
    if count == 0:
        raise SimulationError(f"the header {corner.header} selects no MOS corner to switch to mismatch")

    # fix the seed
    text = re.sub(r"\bseed\s*=\s*\d+", "", text, flags=re.I)
    path = corner.folder / "mismatch_header.spice"
    path.write_text(f"{text.rstrip()}\n.option seed={SEED}\n")
    return path


def crossings(sweep, curves, level):
    """First falling crossing of each curve through a level"""
    found = []
    for column in curves.T:
        below = np.nonzero(column < level)[0]
        if len(below) == 0 or below[0] == 0:
            raise SimulationError("a cell was not held at the top of the bitline ramp, or did not flip along it")
        index = below[0]
        found.append(np.interp(level, [column[index], column[index - 1]], [sweep[index], sweep[index - 1]]))
    return np.array(found)


def write_trips(corner, header, center, count):
    """Static write trip of each cell, from one slow bitline ramp"""
    cells = "\n".join(f"xc{k} bl blb wl vdd 0 bitcell\n.ic v(xc{k}.q)={{vdd}} v(xc{k}.qb)=0" for k in range(count))
    saves = " ".join(f"v(xc{k}.q)" for k in range(count))
    top = center + RAMP_SPAN / 2
    end = 1e9 * RAMP_SPAN / RAMP_RATE + 1
    label = "write_spread" if header != corner.header else "write_nominal"
    data = simulate_data(corner, "write_spread", label, cells=cells, saves=saves, top=f"{top:.4f}",
                         bottom=f"{top - RAMP_SPAN:.4f}", end=f"{end:.1f}", count=count, header=header)
    if data.shape[1] != count + 2:
        raise SimulationError(f"block {label} wrote {data.shape[1]} columns for {count} cells")
    return crossings(data[:, 1], data[:, 2:], corner.vdd / 2)


def butterfly_margin(offset, forced_q, forced_qb):
    """Read margin of one butterfly, 0 when monostable"""
    # gap = (q + qb) of the qb curve - (q + qb) of the q curve, along q - qb = offset
    gap = forced_q - forced_qb
    if gap[0] >= 0 or gap[-1] <= 0:
        raise SimulationError("the offset sweep does not bracket both stable points")
    falling = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    if len(falling) == 0:
        return 0.0
    if len(falling) > 1:
        raise SimulationError("the butterfly curves cross more than three times")
    meta = falling[0] + 1

    # SNM = half the widest gap of the smaller lobe
    return float(min(gap[:meta].max(), (-gap[meta:]).max()) / 2)


def read_margins(corner, header, count):
    """Read static noise margin of each cell, from two offset sweeps"""
    cells = "\n".join(
        f"xc{k} bl bl wl vdd 0 bitcell\n"
        f"bq{k} fq{k} 0 v = v(xc{k}.qb) + v(offset)\nrq{k} fq{k} xc{k}.q 1e12\n"
        f"bqb{k} fqb{k} 0 v = v(xc{k}.q) - v(offset)\nrqb{k} fqb{k} xc{k}.qb 1e12" for k in range(count))
    saves = " ".join(f"v(xc{k}.q) v(xc{k}.qb)" for k in range(count))
    reach = round(1.1 * corner.vdd, 3)
    folder = corner.folder
    for name in ("read_spread_q.data", "read_spread_qb.data"):
        (folder / name).unlink(missing_ok=True)
    simulate(corner, "read_spread", cells=cells, saves=saves, low=-reach, high=reach,
                  force_q="\n".join(f"alter rq{k} = 1e-3" for k in range(count)),
                  park_q="\n".join(f"alter rq{k} = 1e12" for k in range(count)),
                  force_qb="\n".join(f"alter rqb{k} = 1e-3" for k in range(count)),
                  step=OFFSET_STEP, count=count, header=header, data_q="read_spread_q.data", data_qb="read_spread_qb.data")
    forced_q = np.loadtxt(folder / "read_spread_q.data", ndmin=2)
    forced_qb = np.loadtxt(folder / "read_spread_qb.data", ndmin=2)
    if forced_q.shape != forced_qb.shape or forced_q.shape[1] != 2 * count + 1:
        raise SimulationError("block read_spread wrote sweeps of unequal or wrong size")
    if not np.allclose(forced_q[:, 0], forced_qb[:, 0]):
        raise SimulationError("block read_spread swept the two curves over different offsets")
    margins = []
    for k in range(count):
        sum_q = forced_q[:, 1 + 2 * k] + forced_q[:, 2 + 2 * k]
        sum_qb = forced_qb[:, 1 + 2 * k] + forced_qb[:, 2 + 2 * k]
        margins.append(butterfly_margin(forced_q[:, 0], sum_q, sum_qb))
    return np.array(margins)


def failure(mean, sigma, bits=ARRAY_BITS):
    """log10 of the cell and array failure probability"""
    # P_cell = Phi(-mean / sigma)
    log_cell = float(norm.logsf(mean / sigma))

    # P_array = 1 - (1 - P_cell)^bits, or bits P_cell where P_cell underflows
    if log_cell > -700:
        log_array = float(np.log(-np.expm1(bits * np.log1p(-np.exp(log_cell)))))
    else:
        log_array = log_cell + np.log(bits)
    return log_cell / np.log(10), log_array / np.log(10)


def shifted(params, shift):
    """Parameters of a far cell whose write trip lies a shift above the nominal cell's"""
    # the trip and the flip laws move, and the cell's currents at a given level stay
    moved = params | {"v_trip": params["v_trip"] + shift}
    for key in ("flat_law", "step_law"):
        moved[key] = params[key] | {"v_trip": params[key]["v_trip"] + shift}
    moved["held_law"] = params["held_law"] | {"shift": params["held_law"]["shift"] - shift}
    return moved


def sample_margins(params, shifts, points=BOOSTED_POINTS):
    """Extended write margin of far cells whose write trips are moved by shifts"""
    shifts = np.asarray(shifts, dtype=float)

    # the held-level margin, while the pre-boost level writes the cell
    flat = np.array([flat_margin(shifted(params, shift)) for shift in shifts])
    boosted = flat < params["v_pre"]
    if not boosted.any():
        return flat

    # The boosted margin is taken at a few shifts and straight between them, because each
    # takes about half a second.
    knots = np.linspace(shifts[boosted].min(), shifts[boosted].max(), points)
    margins = [boosted_margin(shifted(params, knot)) for knot in knots]
    return np.where(boosted, np.interp(shifts, knots, margins), flat)


def headroom(params, code, shifts):
    """Write headroom at a code of far cells whose write trips are moved by shifts"""
    # headroom = margin(shift) - level(shift), each cell lifting its level by its own fight
    lowest, _ = boost_level(code, params["vdd"], params, shifts)
    return sample_margins(params, shifts) - lowest


def gaussian_moments(values, sigmas):
    """Mean and sigma of a figure over a Gaussian spread, from its values at points a number of sigmas out"""
    weights = norm.pdf(sigmas)
    weights /= weights.sum()
    mean = float(np.sum(weights * values))
    return mean, float(np.sqrt(np.sum(weights * (values - mean) ** 2)))


def spread(corner, params, code, progress=print):
    """Write headroom and read margin over the mismatch draws, with their tails"""
    header = mismatch_header(corner)
    progress(f"bitcell write trip, {CELLS} cells under mismatch and one nominal")
    trips = write_trips(corner, header, params["v_trip"], CELLS)
    nominal = write_trips(corner, corner.header, params["v_trip"], 1)[0]
    shifts = trips - nominal
    shift_mean, shift_sigma = float(shifts.mean()), float(shifts.std(ddof=1))

    # The headroom does not follow the trip one for one, because a cell still fighting when
    # the footers let go lifts its own level. Its mean and sigma are taken over the Gaussian
    # spread of the trip, and the draws are kept for the record.
    sigmas = np.linspace(-SPREAD_SIGMAS, SPREAD_SIGMAS, SPREAD_POINTS)
    both = headroom(params, code, np.concatenate([shift_mean + shift_sigma * sigmas, shifts]))
    curve, draws = both[:SPREAD_POINTS], both[SPREAD_POINTS:]
    fight = fight_shift(params)
    progress(f"write headroom over the trip spread, {100 * norm.cdf(fight, shift_mean, shift_sigma):.1f}% of cells "
             f"still fighting at fire, {int((shifts < fight).sum())} of the {CELLS} draws")

    progress(f"bitcell read butterfly, {CELLS} cells under mismatch")
    margins = read_margins(corner, header, CELLS)

    # take the mean, sigma and tail of each figure
    result = {"write_trip_nominal": float(nominal), "write_trips": trips.tolist(), "read_margins": margins.tolist(),
              "shift_mean": shift_mean, "shift_sigma": shift_sigma, "fight_shift": float(fight),
              "fighting_share": float(norm.cdf(fight, shift_mean, shift_sigma)),
              "fighting_draws": int((shifts < fight).sum()), "write_draws": draws.tolist(),
              "write_curve": {"sigmas": sigmas.tolist(), "headrooms": curve.tolist()}}
    moments = {"write": gaussian_moments(curve, sigmas), "read": (float(margins.mean()), float(margins.std(ddof=1)))}
    for name, (mean, sigma) in moments.items():
        log_cell, log_array = failure(mean, sigma)
        result |= {f"{name}_mean": mean, f"{name}_sigma": sigma, f"{name}_log_cell": log_cell, f"{name}_log_array": log_array}
    return result
