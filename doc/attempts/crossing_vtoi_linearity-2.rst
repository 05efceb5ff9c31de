crossing_vtoi_linearity, attempt 2: a wider V-to-I device
=========================================================

Row: vtoi_linearity at most 1.1; 1.101 at the crossing ss, 1.98 V, -40 C. A wider XMVI carries less current per um, which raises gm R at VTUNE 0.7 V.

Design tried
------------

XMVI at W=160 um (nf=16, L=0.35 um) against the built 136 um.

Runs
----

Same scratch configuration and benches as attempt 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Built
     - W=160 um
   * - vtoi_linearity, worst of the 11 corners
     - 1.1010 (ss 1.98 V -40 C)
     - 1.0955 (ss 1.98 V -40 C)
   * - mux_settle, worst of the 11 corners (at most 160 ns)
     - 159.9 ns (ff 1.62 V 85 C)
     - 169.5 ns (ff 1.62 V 85 C)
   * - mux_settle at tt
     - 152.3 ns
     - 162.0 ns

Result
------

Linearity met, but mux_settle fails at eight of the eleven corners, tt among them: the added gate charge of XMVI on VCTRL has to settle through the loop filter's 10 kohm. A stronger mux was not tried: the settling runs through the loop filter, and wider mux devices add their junctions to the same node.
