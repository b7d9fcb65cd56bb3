# ---------------------------------------------------------------------------
# post : scripts that signoff runs after a bench, each reading what the
# bench's deck wrote in its run folder and printing more figures
# ---------------------------------------------------------------------------
