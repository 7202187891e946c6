"""Measurement code of the suwfold converter: stimuli, code capture and staircase figures."""
