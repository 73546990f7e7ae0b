"""Cells of the buffered gate, each drawn by Magic into a script of its own."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    outline: object
    ports: dict
