* deck with two included netlists and a kit library
.lib /nowhere/cornerHBT.lib hbt_typ
.include cells.spice
.include $ROOT/tests/cases/self_heating/composite.spice
xfollower vcc in out 0 npn13G2 Nx=4 selft=0
xpair a b c vcc 0 pair
.end
