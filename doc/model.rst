Error-and-noise model
=====================

The model gives the antenna voltage of a long pulse train from a few parameters that
block runs fit at one corner. It is used where a transistor run would be too long: trains
of hundreds of pulses, their spectrum, and the check against the FCC indoor mask.

Equations
---------

Each rising trigger edge at t_k gives one monocycle and each falling edge, half a period
later, its residue:

.. math::

   v(t) = \sum_k p(t - t_k - d_k) + \sum_k q(t - t_k - T/2 - d'_k)

   p(t) = f(t) + B e^{-(t - t_r)/\tau} \sin(2 \pi f_r (t - t_r) + \varphi)\,u(t - t_r)

   f(t) = -\frac{A t}{\sqrt{2\pi}\,\sigma^3} e^{-t^2 / 2\sigma^2},
   \qquad V_{pp}(f) = \frac{2 A e^{-1/2}}{\sqrt{2\pi}\,\sigma^2}

f(t) is the specification's monocycle. The damped term holds what the transistors add to
it, mainly the unequal lobes (the positive lobe is about half of the negative one) and
the slow droop lobe. q(t) has the same form, fitted to the falling edge. The edge jitter
d_k is Gaussian with the rms of the jitter bench, from a fixed seed. It is the only noise
term, because the jitter bench's .noise estimate already holds the limiter's noise at
the edge, and the shaper and the output network add no timing noise of their own in the
model.

Parameters
----------

The command bench ``model`` runs three of the project's decks at the corner, through the
corner's header and netlist, with the drawn core extracted:

- the shaper bench (limiter, C-R and shaper from the bench trigger, with the bias cell,
  the vl regulator, the coil, cout and the antenna). Its settled rising edge at 25.5 ns
  gives A, sigma and the ringing, its falling edge at 15.5 ns gives q(t);
- the jitter bench, which gives the rms jitter;
- the whole-circuit pulse bench from power-down, with the sequencer, cut at 71 ns. Its
  second rising edge after ready is the transistor amplitude that the model must match.

The fit solves A linearly on a grid of sigma (8 to 80 ps) and centre, then solves the
sine and cosine parts of the damped term linearly on a grid of start, decay (20 to
600 ps) and frequency (0.5 to 14 GHz). The two fits take turns three times, since a
ringing that overlaps the main lobe moves sigma. The output level just before each edge
is taken off first, as in the pulse bench.

The bench prints amp_err_pct, the model's peak-to-peak against the transistors' at that
corner (the specification allows 10 %), and the fitted parameters, and writes them to
``params.json`` in its run folder. It exits non-zero when a simulation fails or a
waveform cannot be fitted.

The model's amplitude and the transistors' differ only by what the block run leaves out:
the sequencer, the level shifter of tail 2 and the real wake-up history. A slip in a
shared cell moves both alike, so model_agreement does not catch it. The planted C-R
fault (C1 drawn about twice too large) is caught by the C-R time-constant row of
``signoff/crdiff.toml`` instead, on a two-minute bench.

Spectrum and mask
-----------------

``python -m maypulse_model PARAMS`` (run from ``model/``, or with ``model`` on
``PYTHONPATH``) builds a train at a given PRF and length, sums the periodogram
2|V(f)|^2/(T R) over a 1 MHz band centred on every bin, so that a line is never split
between two bands, and compares it with the FCC indoor mask (average EIRP, 0 dBi
antenna). The peak limit of 0 dBm in 50 MHz is taken from the envelope of the train
band-limited to 50 MHz about the strongest line. A burst duty below 1 scales the average
and leaves the peak. ``make spectrum`` fits the parameters at tt and runs a 400-pulse
train at 50 MHz; the result is recorded in ``doc/datasheet.rst`` whether it meets the
mask or not.

Tests
-----

``tests/test_model.py`` holds the model's short tests: a train of f(t) whose line power
is known in closed form, the same train at half amplitude (6 dB lower) and with the sign
swapped, the jitter of every edge, the mask levels, the duty scaling, the fit of a known
monocycle with ringing, the bench's edge selection on known waveforms, and missing,
truncated and garbled parameter files, which must fail.
