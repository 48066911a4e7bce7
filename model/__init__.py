"""Bielt's behavioural model: model/bielt_mixer.va and its bench.

fit.py holds the arithmetic (the transfer's polynomial, the load, the commutation, the
intercepts); bench.py the decks: block runs of the transistors at signoff's corner, the
model fitted from them, and the model and the transistors under conv's stimulus.
"""
