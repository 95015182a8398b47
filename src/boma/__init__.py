"""boma-sizer: op-amp sizing for switched-capacitor delta-sigma modulators."""

__version__ = "0.1.0"
