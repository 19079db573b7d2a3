"""Kit parameters measured by `novtap kit`."""
