"""soncorepll package."""
