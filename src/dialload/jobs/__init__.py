"""The jobs: thin orchestrators over kit -> sim -> models -> writers -> verify, one per
command (characterize, drive, wire, corners, verify)."""
