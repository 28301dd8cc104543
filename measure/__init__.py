"""ADAMOD measurement code: post scripts and figures computed from simulation output."""
