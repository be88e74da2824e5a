* WIRE LOADS
* Estimated routing capacitance of the top-level nets between the blocks, which are not drawn.
* The rectifier core's own wiring comes from its extraction.
cwire_rfp rfp 0 40f
cwire_rfn rfn 0 40f
cwire_rf rfp rfn 10f
cwire_vrec vrec 0 300f
cwire_vreg vreg 0 150f
