* load of a characterisation test, included by a relative path
.subckt load top bottom
r1 top bottom 3k
.ends load
