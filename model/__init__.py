"""Illoc loop model: params, smallsignal, timedomain, network and trim."""
