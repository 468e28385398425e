"""Measurements on ngspice raw files for the microphone front end."""
