# ==============================================================================
# __init__.py    tarn_sizer package
# ==============================================================================
"""Sizing, netlist and layout flow for analog blocks on IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
