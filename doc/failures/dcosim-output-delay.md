# Engine outputs half a cycle late in d_cosim

## Failure

In the first d_cosim probe every engine output came 1 ns after its clock edge.

## Cause

The d_cosim model's own output delay defaults to 1 ns, in addition to the delays of the
bridges.

## Fix

The engine's d_cosim model sets `delay=10p`, and every bridge has explicit delays of 10 ps
(inputs) and 50 ps edges (outputs).
