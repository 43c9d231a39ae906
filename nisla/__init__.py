"""nisla-front measurement package."""
