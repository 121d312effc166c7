"""Sizing, netlists and layout of cross-coupled charge pumps on SKY130."""

__version__ = "0.1.0"
