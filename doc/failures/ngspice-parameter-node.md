# Supply node renamed by ngspice on long instance lines

## Failure

The first whole-circuit run showed the comparator array and the tap decoder powered from a
node called `xdut.{vdd}` at 0.52 V instead of the supply. Every comparator in the array was
therefore dead.

## Cause

ngspice 45 treats a node name at word 100 or later of an instance line as an expression
when it equals the name of a parameter. Every deck defines the parameter `vdd`, and the
array's and the tap decoder's `VDD` ports sit at words 195 and 101 of their instance lines.
A small deck with a 99-port subcircuit reproduces it, while 98 ports do not.

## Fix

Inside the top-level subcircuit the positive supply net is called `VPWR`, which is no
parameter's name. Decks that instantiate the array or the tap decoder directly name their
supply node something other than a parameter (for example `vpwr`). The port order of
every block is unchanged.
