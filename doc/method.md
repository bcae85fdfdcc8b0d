# Measurement method

DECOR measures every table from its own ngspice runs, by the definitions of the architecture's
section 4 (Measurement definitions). A point is one ngspice transient of the kit's netlist with
straight ramps on its inputs and a load on each output. A delay table takes its entries from such
points directly, and a constraint or pulse width is searched for the offset or width at which the
watched output just passes its rule. The Liberty header comment of each written file states the
same criteria for its own cells.

## What every bench shares

Delay is measured from 50% of the input to 50% of the output, and slew from 20% to 80% times the
header's `slew_derate_from_library`. An input of index slew s is a straight rail-to-rail ramp of
s / (0.8 - 0.2), that is slew / 0.6, placed by its 50% time, as the header's driver waveform says.
Edges that no table indexes ramp at the cell's auxiliary slew (`aux_slew_ns`, 0.05 ns in every
declaration), and the watched output of a constraint or pulse-width bench carries the cell's
constraint load (`constraint_load_pf`). A setup is the constrained pin's 50% before the related
edge's 50%, a hold is its 50% after it, and a pulse width runs from 50% to 50%, so every check
passes at the larger value. The time step is at most a fifth of the fastest edge that a point
measures, and a delay or reference run is repeated with a finer step while an output edge is faster
than five steps.

Two rules judge the watched output. Under the pushout rule the output must cross 50% toward its new
value within 1.10x the reference delay (10% pushout), must not cross back through 50%, and must end
within 10% of the swing of its new rail. Under the glitch rule the output must never move more than
10% of the swing from its old rail. The reference is the same bench with its event far from the
edge, the data 2 ns beyond both ramps for a setup or hold and a pulse 2 ns wider than its ramp for
a pulse width. The window of a constraint or pulse point ends at least 1.10x the reference delay,
0.3 ns and three reference output slews after its event.

Each constraint is searched to a bracket of 1 ps. A table's first entry starts from the whole
window, whose ends lie 2 ns and 0.3 ns beyond both ramps on the two sides of the edge (a pulse
width's from the wide pulse down to its ramp). Every later entry starts from a seed, a bracket
around one of these guesses:

- on the kit's grid, the plane through its three neighbours before it, plus and minus 2 ps
- in the first row or column, the line through the entries before it, plus and minus 50 ps
- on a refined grid, the table before the round, interpolated, plus its neighbours' residuals,
  plus and minus 1 ps

Both ends are checked first, and an end that misbehaves is moved outward by doubling, at most 4
times within the window. A seeded search whose ends still misbehave starts again from the whole
window. The bracket is then narrowed by halving, or by Brent's method on the measured margin
(pushout or excursion against its limit) where both ends have one, with at most one step more than
halving needs. A last probe 5 ps to the passing side must pass, or the curve is not monotonic and
the entry is an error.

## Checks

| Check | Edge measured against | Output watched | Pass rule | Reference |
|---|---|---|---|---|
| Latch setup (`setup_falling`) | GATE's closing (falling) edge | Q | Pushout, with D->Q counted from D's 50%, and Q keeps the new value after GATE falls | D->Q with D 2 ns beyond both ramps before the close, GATE open from the start |
| Latch hold (`hold_falling`) | GATE's closing edge | Q | Glitch: Q keeps its old value | None (the setup's reference sets the window) |
| Latch GATE pulse width (`min_pulse_width`, high) | GATE's opening edge, D having changed while GATE was closed | Q | Pushout counted from GATE's rising 50%, for both data edges, the greater | A GATE pulse 2 ns wider than its ramp |
| Clock-gate setup (`setup_rising`) | CLK's rising edge, which closes the gate's latch | GCLK | A rising enable gives a whole GCLK pulse (pushout counted from CLK's 50%), a falling enable no GCLK above 10% of the swing | CLK->GCLK at the entry's CLK slew with the enable high from the start |
| Clock-gate hold (`hold_rising`) | CLK's rising edge | GCLK | A falling enable gives the whole pulse that the old enable chose, a rising enable no GCLK above 10% of the swing | As the setup |
| Clock-gate CLK high pulse (`min_pulse_width`, `rise_constraint`) | CLK's rising edge, the enable high | GCLK | GCLK crosses 50% within 1.10x the reference, reaches 90% of the rail and ends below 10% of it | A high pulse 2 ns wider than its ramp |
| Clock-gate CLK low pulse (`min_pulse_width`, `fall_constraint`) | CLK's rising edge that ends the low pulse, the enable changed while CLK was high | GCLK | A new enable high gives a whole GCLK pulse after CLK rises. A new enable low leaves GCLK below 10% of the swing by the end of CLK's rising ramp, with no rise through 10% after CLK falls and GCLK low at the end. The greater of the two | A low pulse 2 ns wider than its ramp, with a rising enable |
| CLK->GCLK delay (`combinational`) | CLK's rising and falling edges at the entry's slew | GCLK at the entry's load | None. Each entry is the slowest of the enable states that let GCLK follow CLK | None |
| Flop CLK->Q (`rising_edge`) | CLK's rising edge at the entry's slew, twice a run (Q rises, then falls) | Q at the entry's load | None. Each entry is the slowest of the side states in which one input decides the next state | None |
| Flop setup (`setup_rising`) | CLK's rising edge, per `when` and data edge | Q | Pushout counted from CLK's 50% where the sampled value differs from Q0, else glitch | CLK->Q with the pin's edge 2 ns beyond both ramps before CLK, at the auxiliary slew |
| Flop hold (`hold_rising`) | CLK's rising edge, per `when` and data edge | Q | As the setup | As the setup, with the pin's edge after CLK |
| Flop CLK high pulse (`min_pulse_width`, `rise_constraint`) | CLK's rising edge, the data set at least 1 ns before it | Q | Pushout counted from CLK's rising 50%, Q keeping the value after CLK falls, per data edge, the greater | A high pulse 2 ns wider than its ramp |
| Flop CLK low pulse (`min_pulse_width`, `fall_constraint`) | CLK's rising edge that ends the low pulse, the data changed while CLK was high | Q | Pushout counted from that rising 50%, per data edge, the greater | A low pulse 2 ns wider than its ramp |
| Capacitance | The pin's own rise and fall at `cap_slew_ns`, with the other inputs low (a latch's GATE closed first). The pin's rise starts 0.33 ns into the deck (0.2 ns after a latch's GATE has closed), before a flip-flop has settled from its DC operating point | None (the pin's source current) | The charge over each ramp, divided by the swing, positive on both edges | None |
| Delay and slew tables (latch D->Q and GATE->Q) | D's rise and fall with GATE high, or GATE's opening edge on a D written while GATE was closed | Q at the entry's load | None. The output must settle within 2% of the rail, and the window is doubled until it does | None |
| Refinement points (grow the grid; prove nothing) | Setup and hold: the centre of every grid cell and the middle of every cell edge. Pulse width: the middle of every interval. Delay and slew: the middles of the first, central and last intervals of each axis (of every interval once grown), crossed, and each on the first and last grid line of the other axis | Every table of the set | Within the bound below, else the grid grows | Fresh entries at the point, with no hint from the grid |
| The gate: held-out points | A third of each interval on every grid line, and (1/3, 2/3) inside every grid cell; a pulse width: a third of each interval. No refinement point is one | Every table of the finished set, once | Delay and slew within 5% or 2 ps, whichever is larger. Setup, hold and min_pulse_width within 8 ps | Fresh entries at the point, with no hint from the grid |

## Exceptions

No full-swing pulse is narrower than its ramp (slew / 0.6). That bound is the fail end of every
pulse-width search, and where the bound itself passes it is the value. A pulse width with two data
edges is searched for the first, and the later edge is tried at the value so far and 5 ps beyond
it, so it is searched only where it fails there.

A pulse-width table bends onto the ramp bound at its knee, the slew at which the searched width
meets its own bound. Every pulse-width table gains its knee as an index, on the kit's grid and on
every refined one, so that the straight segment below the knee ends on the bound. After a
table's entries are measured, each interval from an entry more than 1 ps above its bound to one
on its bound is searched for the knee. Each step measures a whole entry where the secant of the
width's excess over its bound, through the last two entries above it, reaches 0.5 ps. Without
two such entries, the step goes where the last width above, taken as flat, meets the bound. A
step that falls outside the bracket, or that follows a step which did not halve the excess, goes
to the bracket's middle. The search stops at an entry within 1 ps above its own bound, which
becomes the index. It also stops where the least slew seen on the bound lies within 1 ps of ramp
of the greatest slew seen above it (the width jumps onto the bound there), and both become
indices. At most 16 entries are measured, and a table at 9 points gains no knee. A table whose
width never meets its bound has none.

A delay arc with several side states takes the slowest of them in each entry of each table. The
clock gates' states are GATE high on dlclkp_1, and GATE high, SCE high and both high on sdlclkp_2.
The kit's clock gates carry only the low pulse's table, so both CLK pulse tables take its indices.

Between grid points, a setup or hold point is first checked by two runs at the table's value plus
and minus 8 ps, the bound. Where they bracket the threshold, the point is within and has no error
figure. Otherwise it is searched to 1 ps and its error counts. A refinement point outside the bound
grows the grid: a point on a grid line (an edge's middle) adds its interval's middle on its own axis, and a
point inside a cell (a centre) adds the middles on both axes. The worst misses go first. The grown table is measured
(each new entry seeded by the table before, interpolated) and checked again, with no round limit,
until every refinement point is within the bound or no axis can grow past 9 points. An arc whose
refinement points still miss there is left out. (Refinement may aim inside the bound; it aims at
the whole bound: dlclkp_1 at tt_025C_1v80 passed every held-out point either way, and took 3670
runs aiming at 0.75, `decor char` run 2026-12-21T21:48:54Z-e49cb96cbeb2-8cores, against 2717, run
2026-12-21T21:57:16Z-de25629a901c-8cores; both from a working tree of this change.) A finished table is
then checked once at its held-out points against the whole bound; an arc that misses one is left
out with its error, and its grid is never grown for it. A refinement or held-out point that cannot
be measured (a bracket that stays inverted, a run that does not converge) leaves its arc out with
the reason; an entry of the table itself that cannot be measured leaves the cell out. `decor verify` checks the written tables
at the same held-out points.

## Flip-flop points

A flip-flop stores next_state (a Liberty function of its inputs and IQ) at CLK's rising edge, and
Q = IQ (an output whose function is IQ_N reads !IQ). Inputs that a `when` leaves free are held low.
Every point starts with CLK low, where the DC operating point fixes the transparent master but
leaves the slave at whatever it settled to. Each point therefore opens with an init edge. CLK rises
at the auxiliary slew with the inputs at levels that store the wanted start value Q0 whatever IQ
held, stays high 0.5 ns and falls. The inputs that differ then ramp at the auxiliary slew to the
point's own levels, and only then comes the measured event. The init levels are the point's own
levels when they store Q0 whatever IQ held, else the assignment of the non-clock inputs nearest to
them (fewest pins changed, and among equals the first in binary order, with the declaration's first
non-clock input as the most significant bit). A window that opens with Q more than 10% of the swing
away from Q0 is an error, never a result.

Every setup, hold and pulse-width point holds the levels it moved to for 2 ns before its first
measured ramp, because at the slow corners the master settles slowly on a value it has just been
leaving. That ramp is the earlier of CLK's and the constrained pin's for a setup or hold (the
references included), CLK's rise for a high pulse, and the data's change for a low pulse. A CLK->Q
point sets its data 1 ns before CLK. With 2 ns there, edfxtp_1's CLK->Q at ss_125C_1v60 moved by
at most 0.4 ps at (0.01 ns, 0.0017 pF) and (1.5 ns, 0.15 pF) (`decor point` runs
2026-12-22T17:03:22Z-5bc4b9d20eb2-8cores with 1 ns and 2026-12-22T17:03:22Z-no-git-8cores with 2 ns,
both from a working tree of this change).

For CLK->Q, each side state names every non-clock input but one, the data pin, which then decides
next_state whatever IQ holds. These are D with SCE low, SCD with SCE high and SCE with D unlike SCD
on sdfxtp_1, and D with DE high on edfxtp_1. The init edge stores 0, the data pin moves to the level
that stores 1 with its ramp ending 1 ns before CLK's starts, and CLK rises at the entry's slew
(cell_rise, rise_transition). CLK then falls, the data moves back and CLK rises again (cell_fall,
fall_transition). The data's first move waits while the init edge's Q is still more than 2% of the
swing from 0, as it can be with a large load, so that the measured rise starts from the rail. (It
once waited only past 10%: at ss_125C_1v60 edfxtp_1's cell_rise at slew 0.01 ns then stepped by 47,
35 and 231 ps over loads 0.118 to 0.145 pF, 0.15 ns short at 0.136 pF, which a held-out point of
make run 2026-12-21T22:08:25Z-d41a5bfcd54d-7cores found.)

Setup and hold are taken per `when` (D with `!SCE`, SCD with `SCE`, SCE with `D&!SCD` and
`!D&SCD`, D with `DE`, DE with `D&!Q` and `!D&Q`) and per data edge. The old levels are the side
levels with the pin at its old level, and the new levels the same with the pin at its new level. Q0
is the `when`'s Q where it names one. Otherwise a setup starts from the value that the old levels
store and a hold from the value that the new levels store, so that Q must take the sampled value in
both. A hold that started from the old value would only have to stay, which holds some ps longer,
and signoff's check of a flop's hold starts from the new value too. The sampled value is next_state
of the new levels (setup) or of the old levels (hold) with IQ = Q0. For example, DE of edfxtp_1
under `D&!Q` falling just after CLK samples DE = 1 and D = 1, so Q must rise within the pushout,
and a DE that falls too early leaves Q at 0 and fails. An arc whose pin does not decide the next
state under its levels is refused. Where the reference's data edge does not change Q, the arc's
other data edge on the same side is taken, then either edge on the other side, and none changing Q
is an error. The reference ramps the pin at the auxiliary slew, so one reference serves every
constrained slew.

A CLK pulse width writes the arc's data pin under the arc's side levels, per data edge. For the high
pulse, the init edge stores Q0 (the value that the old levels store), the inputs move to the new
levels, and CLK is high for the width and falls. For the low pulse, the init edge stores Q0 and CLK
stays high, the data changes, and CLK is low for the width and rises, so the master must have taken
the data during the low phase.
