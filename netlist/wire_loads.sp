* ==============================================================================
* wire_loads.sp      Estimated wire capacitance of the schematic
* ==============================================================================
* Plain capacitors here stand for routing that is not drawn yet. A net that
* is drawn and extracted loses its line.

.subckt wire_loads x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n s1p s1n s2p s2n
+ s3p s3n s4p s4n s5p s5n vss

* states, each runs to the summing node of integrator 1 and the next stage
Cx1p      x1p  vss  0.20p                                $ the run to integrator 2, the rest is drawn
Cx1n      x1n  vss  0.20p
Cx2p      x2p  vss  0.50p
Cx2n      x2n  vss  0.50p
Cx3p      x3p  vss  0.50p
Cx3n      x3n  vss  0.50p
Cx4p      x4p  vss  0.50p
Cx4n      x4n  vss  0.50p
Cx5p      x5p  vss  0.60p                                $ also runs to the output pin
Cx5n      x5n  vss  0.60p

* summing nodes, integrator 1's inside its drawn layout
Cs2p      s2p  vss  0.15p
Cs2n      s2n  vss  0.15p
Cs3p      s3p  vss  0.15p
Cs3n      s3n  vss  0.15p
Cs4p      s4p  vss  0.15p
Cs4n      s4n  vss  0.15p
Cs5p      s5p  vss  0.10p
Cs5n      s5n  vss  0.10p

.ends wire_loads
