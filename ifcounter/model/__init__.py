"""Linearity model of the channel."""

from .channel import ModelError, Parameters, firing_times, firing_times_stepped

__all__ = ["ModelError", "Parameters", "firing_times", "firing_times_stepped"]
