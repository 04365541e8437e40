=====
Audit
=====

The audit reads a library description (GDS, LEF, SPICE and Liberty) and reports whether
its cells keep the library's architecture. It is not built yet, and each of its geometry
and electrical checks stands as a row of ``signoff/pending`` until it is. The architecture describes the checks and their
limits. This page holds the rules that were settled after it.

Pin access
----------

An access point of a signal pin is a horizontal met1 track over the pin where

* an mcon fits inside the li1 pin shape with the kit's enclosure,
* the mcon keeps li1 spacing to every other li1 shape of the cell, and
* the met1 landing over that mcon, with the kit's mcon enclosure, keeps met1 spacing to
  every met1 shape and obstruction of other nets, the rails included.

The third condition comes from the second review's case 2. Without it a pin whose tracks are
crossed by met1 straps of other nets inside the cell counts points that a router could not
use. The ``tracks`` check must hold a test with such a pin, crossed by one strap and by two.
