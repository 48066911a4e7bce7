"""Bielt's measurements: figures from the records that the benches write.

Each module is a bench's post step (run as `python -m meas.NAME`); it reads the records
in $SIGNOFF_DIR and prints figures as `name = number`. Anything it cannot read or
trust ends it with a non-zero exit and no figure.
"""
