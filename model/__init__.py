from model.parameters import Parameters, Pump
from model.loop import Loop
