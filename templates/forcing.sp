* STATE FORCING
* The stored state is set by a pull on the struck node instead of .ic, because .ic
* cannot change between the two upsets. The pull carries no current once the node sits
* at its target rail, and it is released well before the pulse. An inner net of a kit
* cell is named through its instance (xdut.a_466_413#), which ngspice resolves in the
* B-source's nodes and in its v() alike.
vtarget target 0 0
venable enable 0 pwl(0 1 @RELEASE_START@ 1 @RELEASE_END@ 0)
bforce @NODE@ 0 i = @FORCE_CONDUCTANCE@ * v(enable) * (v(@NODE@) - v(target))
