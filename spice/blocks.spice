* cmfb, bias and trim as their schematics, for configurations that list only the drawn core
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/trim.spice
