"""alblna behavioural model, its fit, its bench and its cards"""
