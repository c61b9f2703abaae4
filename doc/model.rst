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

   p(t) = f(t) + B e^{-(t - t_r)/\tau} \sin(2 \pi f_r (t - t_r))\,u(t - t_r)

   f(t) = -\frac{A t}{\sqrt{2\pi}\,\bar\sigma\,s(t)^2} e^{-t^2 / 2 s(t)^2},
   \qquad s(t) = \sigma_1 \; (t < 0), \quad \sigma_2 \; (t \ge 0)

   V_{pp}(f) = \frac{A e^{-1/2}}{\sqrt{2\pi}\,\bar\sigma}
   \left(\frac{1}{\sigma_1} + \frac{1}{\sigma_2}\right),
   \qquad \bar\sigma = \frac{\sigma_1 + \sigma_2}{2}

With sigma_1 = sigma_2 this is the specification's f(t). The transistors' collector
current rises faster than it falls, so the two lobes of its derivative stand in the
ratio sigma_1 / sigma_2 (about 0.5 at tt). The damped term holds what is left, mainly a
short ringing after the positive lobe. It starts from zero, so the monocycle has no step.
q(t) is the falling edge's output as the block run gives it (about 4 mV pp at tt), taken
from 0.5 ns before the edge to 2 ns after it on a 1 ps grid, since a residue that small has
no shape worth fitting. The edge jitter d_k is Gaussian with
the rms of the jitter bench, from a fixed seed. It is the only noise term, because the
jitter bench's .noise estimate already holds the limiter's noise at the edge, and the
shaper and the output network add no timing noise of their own in the model.

Parameters
----------

The command bench ``model`` runs three of the project's decks at the corner, through the
corner's header and netlist, with the drawn core extracted:

- the shaper bench (limiter, C-R and shaper from the bench trigger, with the bias cell,
  the vl regulator, the coil, cout and the antenna). Its settled rising edge at 25.5 ns
  gives A, the two sigmas and the ringing, its falling edge at 15.5 ns gives q(t);
- the jitter bench, which gives the rms jitter;
- the whole-circuit pulse bench from power-down, with the sequencer, cut at 71 ns. Its
  second rising edge after ready is the transistor amplitude that the model must match.

The fit solves A linearly on a grid of the two sigmas (8 to 90 ps) and the centre, first
coarse and then fine, then solves the amplitude of the damped term linearly on a grid of
start, decay (20 to 1000 ps) and frequency (0.25 to 12 GHz). The two fits take turns
three times, since a ringing that overlaps the main lobe moves the sigmas. The output
level just before each edge is taken off first, as in the pulse bench. The least-squares
shape then misses the measured peak-to-peak by a per cent or two, so f(t) and the damped
term are scaled together to the block run's peak-to-peak, which is the figure the model
carries into the spectrum. The scale and the rms residual are printed, and a fit whose
residual is over 5 % of the peak, whose scale is more than 5 % from 1, or whose sigma sits
on an end of its grid fails the bench, as does a block monocycle with its positive lobe
first. On the tt block
run they were 1.033 and 1.0 % of the peak, and the model's PSD peak, lobe ratio and
duration were 5.87 GHz, 0.50 and 136 ps against the block run's 5.71 GHz, 0.48 and 137 ps
(refit of a model-bench run at tt, before the final CI run; both PSD peaks with the window's
mean taken out, as the measurement then did).

The bench prints amp_err_pct, the model's peak-to-peak against the transistors' at that
corner (the specification allows 10 %), and the fitted parameters, and writes them to
``params.json`` in its run folder. It exits non-zero when a simulation fails or a
waveform cannot be fitted.

Because the amplitude is the block run's, amp_err_pct measures what the block run
leaves out of the whole circuit: the sequencer, the level shifter of tail 2, the top
level's wiring of outp and outn, and the real wake-up history. A slip in a
shared cell moves both alike, so model_agreement does not catch it. The planted C-R
fault (C1 drawn about twice too large) is caught by the C-R time-constant row of
``signoff/crdiff.toml`` instead, on a two-minute bench.

Spectrum and mask
-----------------

``python -m maypulse_model PARAMS`` (with ``model`` on ``PYTHONPATH``) builds a train of
exactly a whole number of periods at a given PRF, with the pulses wrapped around the
record's ends so that every line falls on a bin. It sums the periodogram 2|V(f)|^2/(T R)
over a 1 MHz band centred on every bin, so that a line is never split between two bands,
and compares it with the FCC indoor mask (average EIRP, 0 dBi antenna): 47 CFR 15.517(c)
from 960 MHz up, the general limits of 15.209 below it, and the GPS bands of 15.517(d)
(-85.3 dBm, held on the 1 MHz sum about each line, which can only be stricter than the
rule's 1 kHz). Below 30 MHz the mask is not judged. The peak limit of 0 dBm in 50 MHz is taken from the envelope of the train
band-limited to 50 MHz about the strongest line. A burst duty below 1 scales the average
and leaves the peak. ``make spectrum`` fits the parameters at tt and runs a 400-pulse
train at 50 MHz; the result is recorded in ``doc/datasheet.rst`` whether it meets the
mask or not.

Tests
-----

``tests/test_model.py`` holds the model's short tests: a train of f(t) whose line power
and peak in 50 MHz are known in closed form, the same train at half amplitude (6 dB lower)
and with the sign swapped, the place and sign of the falling-edge residue, the jitter of
every edge, the mask levels, the duty scaling, the fit of a known monocycle with unequal
lobes and ringing, fits that must fail, the scaling to the measured peak-to-peak, the
bench's edge selection and jitter on known inputs, and missing, truncated, garbled and
out-of-range parameter files, which must fail.
