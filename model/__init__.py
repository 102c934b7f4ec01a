"""JURAM cell model: leakage, margins and failure probability."""
