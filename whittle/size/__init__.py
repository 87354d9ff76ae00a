"""Sizing of the channel's blocks from the gm/ID tables and the Pelgrom fit."""
