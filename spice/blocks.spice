* cmfb, bias and trim schematics, for configurations that list only the core
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/trim.spice
