"""klayout.db drawing: the row template, thick-oxide MOS finger rows and li1/met1 wiring."""
