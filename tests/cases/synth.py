"""Synthetic prescaler waveforms in the wrdata format that ngspice writes."""

import numpy as np

VDD = 1.2
F_IN = 3.0e9
TRANSITION = 30e-12


def time_grid(t_end, step=6e-12, seed=1, breakpoints=()):
    """Uneven time steps between 0.3 and 1.7 step, with every breakpoint as a sample."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * t_end / step) + 10)
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    grid = grid[grid < t_end]
    points = np.asarray(breakpoints, dtype=float)
    points = points[(points > 0) & (points < t_end)]
    return np.unique(np.concatenate((grid, points, [t_end])))


def sine(t, freq=F_IN, amplitude=0.3, dc=0.6):
    return dc + amplitude * np.sin(2 * np.pi * freq * t)


def chirp(t, f_start, f_stop, t_sweep, amplitude=0.3, dc=0.6):
    """Linear sweep from f_start to f_stop over t_sweep, then held at f_stop."""
    t = np.asarray(t, dtype=float)
    ramp = np.minimum(t, t_sweep)
    phase = f_start * ramp + (f_stop - f_start) * ramp**2 / (2 * t_sweep)
    phase = phase + f_stop * np.maximum(t - t_sweep, 0)
    return dc + amplitude * np.sin(2 * np.pi * phase)


def sine_edges(t_end, freq=F_IN):
    """Rising mean-level crossings of sine() up to t_end."""
    return np.arange(1, int(t_end * freq) + 1) / freq


def edges_at_counts(in_edges, counts):
    """Times at the given input cycle counts, interpolated between input edges.
    Counts past the last input edge are dropped."""
    counts = np.asarray(counts, dtype=float)
    counts = counts[counts <= len(in_edges) - 1]
    return np.interp(counts, np.arange(len(in_edges), dtype=float), in_edges)


def output_from_periods(in_edges, lengths, first=10.0):
    """Output rising edges whose periods are the given lengths in input cycles."""
    counts = first + np.concatenate(([0.0], np.cumsum(lengths)))
    return edges_at_counts(in_edges, counts)


def clock(t, rises, duty=0.5, vdd=VDD, transition=TRANSITION):
    """Trapezoid clock with its vdd/2 crossings exactly at rises and at the falls that
    the duty (a number or one per period) sets. It stays high after the last rise."""
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0:
        return np.zeros(np.shape(t)), rises
    periods = np.diff(rises)
    duty = np.broadcast_to(np.asarray(duty, dtype=float), periods.shape)
    falls = rises[:-1] + duty * periods
    half = transition / 2

    x = np.concatenate((rises - half, rises + half, falls - half, falls + half))
    y = np.concatenate((np.zeros(rises.size), np.full(rises.size, vdd),
                        np.full(falls.size, vdd), np.zeros(falls.size)))
    order = np.argsort(x, kind="stable")
    return np.interp(t, x[order], y[order], left=0.0), x


def write_wave(path, columns):
    """Write columns (time first) as wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = " " + "".join(f"{name:<18s}" for name in names)
    row = " " + "  ".join(["%.10e"] * len(names)) + " "
    np.savetxt(path, data, fmt=row, header=header, comments="")
    return path


def prescaler_wave(path, rises, t_end, duty=0.5, source=None, seed=1):
    """One waveform file with v(src) (a 3 GHz sine unless source is given), v(clk),
    v(en) and v(mc). Returns the path."""
    _, breakpoints = clock(np.zeros(1), rises, duty)
    t = time_grid(t_end, seed=seed, breakpoints=breakpoints)
    vclk, _ = clock(t, rises, duty)
    vsrc = sine(t) if source is None else source(t)
    columns = {
        "time": t,
        "v(src)": vsrc,
        "v(clk)": vclk,
        "v(en)": np.full(t.size, VDD),
        "v(mc)": np.zeros(t.size),
    }
    return write_wave(path, columns)
