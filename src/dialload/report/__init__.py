"""Short reports a person reads: Markdown tables and PNG plots of what the checks measured."""
