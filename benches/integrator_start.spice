* integrating mim started at vint0
* a separate include, because an extracted core without the vint label has no such node
.param vint0=0
.ic v(xdut.xcore.xamp.vint)={vint0}
* the restart flag starts low, as in a running loop; at the bare operating point it would sit high
.ic v(xdut.xcore.xamp.lowflag)=0
