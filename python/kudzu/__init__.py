"""Measurement code and behavioural model of the kudzu OTA IP."""

__all__ = ["raw", "measure", "corners", "post", "rules", "model"]
