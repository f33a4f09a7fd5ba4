import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


class FakeSpice:
    """A libngspice session that records commands and gives fixed vectors at t = 0."""

    def __init__(self, start):
        self.start = start
        self.commands = []

    def command(self, text):
        self.commands.append(text)

    def vector(self, name):
        return [self.start[name]]
