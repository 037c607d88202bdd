"""Process and temperature corners of the tables and of sizing."""

from dataclasses import dataclass

from subris.gmid.lookup import temp_label

RESCAP = {"tt": "typical", "ss": "high", "ff": "low"}
PROCESSES = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)


@dataclass(frozen=True)
class Corner:
    process: str
    temp: int

    @property
    def name(self):
        return f"{self.process}_{temp_label(self.temp)}"

    @property
    def rescap(self):
        return RESCAP[self.process]


TABLE_CORNERS = tuple(Corner(p, t) for p in PROCESSES for t in TEMPS)
